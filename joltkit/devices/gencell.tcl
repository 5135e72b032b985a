# Draw one sky130 device with Magic's generator and write it as GDS.
# Run in batch from a fresh, empty folder:
#   magic -dnull -noconsole -rcfile sky130A.magicrc gencell.tcl
# Inputs (environment): JK_GENCELL  generator name, e.g. sky130_fd_pr__pfet_g5v0d10v5
#                       JK_PARAMS   "key value key value ..." generator parameters
#                       JK_CELL     name of the top cell to write
#                       JK_GDS      absolute path of the GDS to write
set gen    $env(JK_GENCELL)
set params $env(JK_PARAMS)
set cell   $env(JK_CELL)
set out    $env(JK_GDS)

if {[file exists $cell.mag]} {
    puts stderr "JK_ERROR stale $cell.mag in [pwd]: generate into a fresh folder"
    quit -noprompt
}
load $cell -quiet
box 0 0 0 0
if {[catch {magic::gencell sky130::$gen X1 {*}$params} err]} {
    puts stderr "JK_ERROR gencell failed: $err"
    quit -noprompt
}
select top cell
gds write $out
puts "JK_DONE $out"
quit -noprompt
