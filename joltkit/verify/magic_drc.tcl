# Magic DRC of one cell in drc(full) style, batch. Environment: JK_GDS, JK_TOP.
# Prints JK_DRC_TOTAL <n> and one "JK_DRC_RULE <count> <rule text>" line per rule, then JK_DONE.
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
drc style drc(full)
drc on
drc check
drc catchup
set total [drc list count total]
puts "JK_DRC_RAWCOUNT $total"
set n 0
foreach {why boxes} [drc listall why] {
    set k [llength $boxes]
    incr n $k
    regsub -all {\s+} $why { } why
    puts "JK_DRC_RULE $k $why"
}
puts "JK_DRC_TOTAL $n"
puts "JK_DONE"
quit -noprompt
