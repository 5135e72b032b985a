# Magic extraction of one cell, batch, run inside the output folder.
# Environment: JK_GDS, JK_TOP, JK_MODE (lvs: devices and connectivity; pex: with R and C), JK_SPICE.
drc off
gds read $env(JK_GDS)
load $env(JK_TOP)
select top cell
set mode $env(JK_MODE)
if {$mode eq "lvs"} {
    extract path [pwd]
    extract all
    ext2spice lvs
    ext2spice -o $env(JK_SPICE)
} elseif {$mode eq "pex"} {
    flatten $env(JK_TOP)_flat
    load $env(JK_TOP)_flat
    select top cell
    extract path [pwd]
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $env(JK_SPICE)
} else {
    puts stderr "JK_ERROR unknown mode $mode"
    quit -noprompt
}
puts "JK_DONE"
quit -noprompt
