# Magic extraction of one cell, batch, run inside the output folder.
# Environment: JK_GDS, JK_TOP, JK_MODE (lvs: devices and connectivity; pex: with R and C), JK_SPICE,
# JK_EXT_STYLE (the extraction style set before `extract all`, e.g. ngspice(hrhc); unset = the tech's first,
# ngspice()). Magic keeps the old style on a name it does not know (a message only): the caller checks the
# `style` line of the .ext files written.
# pex options (unset = the gallery's defaults): JK_PEX_TOL (extresist tolerance, 10), JK_PEX_RMIN (extresist
# threshold: resistors below it are merged, unset = Magic's default), JK_PEX_NETS (extresist include: only these
# nets get a resistor network, space-separated; unset = all nets), JK_PEX_SKIP (extresist skip: layer types
# given no resistance, comma-separated; unset = none), JK_PEX_CMIN (ext2spice cthresh, fF, 0).
drc off
gds read $env(JK_GDS)
# `load` of a name the GDS does not hold would create an empty cell (and a clean DRC, an empty netlist):
# refuse it, naming the cell, before anything is checked
set jk_cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
if {[lsearch -exact $jk_cells $env(JK_TOP)] < 0} {
    puts "JK_NO_TOP $env(JK_TOP)"
    puts "JK_CELLS [lsort $jk_cells]"
    quit -noprompt
}
load $env(JK_TOP)
select top cell
set mode $env(JK_MODE)
if {$mode eq "lvs"} {
    extract path [pwd]
    if {[info exists env(JK_EXT_STYLE)]} {extract style $env(JK_EXT_STYLE)}
    extract all
    ext2spice lvs
    ext2spice -o $env(JK_SPICE)
} elseif {$mode eq "pex"} {
    flatten $env(JK_TOP)_flat
    load $env(JK_TOP)_flat
    select top cell
    extract path [pwd]
    if {[info exists env(JK_EXT_STYLE)]} {extract style $env(JK_EXT_STYLE)}
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    set tol 10
    if {[info exists env(JK_PEX_TOL)]} {set tol $env(JK_PEX_TOL)}
    extresist tolerance $tol
    if {[info exists env(JK_PEX_RMIN)]} {extresist threshold $env(JK_PEX_RMIN)}
    if {[info exists env(JK_PEX_SKIP)]} {foreach t [split $env(JK_PEX_SKIP) ,] {extresist skip $t}}
    if {[info exists env(JK_PEX_NETS)]} {foreach n $env(JK_PEX_NETS) {extresist include $n}}
    extresist all
    ext2spice lvs
    set cmin 0
    if {[info exists env(JK_PEX_CMIN)]} {set cmin $env(JK_PEX_CMIN)}
    ext2spice cthresh $cmin
    ext2spice extresist on
    ext2spice -o $env(JK_SPICE)
} else {
    puts stderr "JK_ERROR unknown mode $mode"
    quit -noprompt
}
puts "JK_DONE"
quit -noprompt
