# LEF abstract of a cell from its GDS
drc off
gds readonly true
gds read $::env(LINCDS_GDS)
load $::env(LINCDS_CELL)
select top cell
port makeall
lef write $::env(LINCDS_LEF) -hide
quit -noprompt
