# Magic's hierarchical netlist of a drawn cell, run in its layout folder after the drawing script.
# Each generator cell stays an instance of its own, so layout/reduce_netlist.py can tell which
# drawn cell each of the sign-off extraction's fingers belongs to.
set cell $env(DRAWN_CELL)
load $cell
select top cell
extract all
ext2spice lvs
ext2spice hierarchy on
ext2spice -o $cell.cells.spice
quit -noprompt
