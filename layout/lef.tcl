# LEF abstract of one drawn cell, named by the environment variable CELL
set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell

# Magic makes a port of each met1 text that lies on a met1 pin shape; this catches any other label
port makeall

file mkdir build/lef
lef write build/lef/$cell.lef
quit -noprompt
