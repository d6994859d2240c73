# Magic extraction of build/layout/core.gds: a netlist for LVS and one with wiring capacitance.
cd build/layout
gds read core.gds
load core
select top cell
port makeall
extract all
ext2spice lvs
ext2spice -o core_lvs.spice
ext2spice default
ext2spice cthresh 0
ext2spice -o core_pex.spice
quit -noprompt
