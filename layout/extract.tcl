# capacitance-only extraction of one drawn cell, flattened, for
# layout/extracted_netlist.py; CELL names the cell, OUT the netlist to write
set cell $env(CELL)
set out [file normalize $env(OUT)]
set gds [file normalize build/layout/$cell.gds]
set work [file rootname $out]
file delete -force $out $work
file mkdir $work
cd $work

crashbackups stop
drc off
gds readonly true
gds read $gds
if {[cellname list exists $cell] eq 0} {
    puts stderr "no cell $cell in $gds"
    file delete -force $out
    quit -noprompt
}

# flat, so that couplings between the generator's subcells are seen as wiring
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat

extract style ngspice()
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $out
quit -noprompt
