# Magic DRC of one cell in drc(full) style, batch. Environment: JK_GDS, JK_TOP.
# Prints JK_DRC_TOTAL <n> and one "JK_DRC_RULE <count> <rule text>" line per rule, then JK_DONE.
drc off
gds read $env(JK_GDS)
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
