# LEF abstract of one primitive cell, written by Magic from its GDS
# Usage: CELL=name GDS=build/gds/name.gds LEF=build/lef/name.lef magic -dnull -noconsole -rcfile MAGICRC scripts/lef.tcl

set cell $::env(CELL)

# keep the layers of the kit's PCells as KLayout drew them
gds readonly true
gds read $::env(GDS)
load $cell
select top cell
port makeall
lef write $::env(LEF) -hide
quit -noprompt
