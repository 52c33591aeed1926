# LEF abstract of one drawn cell, named by the environment variable CELL
set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell

file mkdir build/lef
# Magic makes a port of each met1 text that lies on a met1 pin shape, and of no other. The top
# cell's labels of inner nets (vmem, rn, the starved node) have no pin shape and stay out of the pins.
lef write build/lef/$cell.lef
quit -noprompt
