# Draw one cell and write its GDS and LEF
set cell $::env(AKATUNE_CELL)
set build $::env(AKATUNE_BUILD)

drc off
gds datestamp 0
cellname create $cell
load $cell -silent
source $build/magic/$cell.tcl

select top cell
gds write $build/gds/$cell.gds
lef write $build/lef/$cell.lef
quit -noprompt
