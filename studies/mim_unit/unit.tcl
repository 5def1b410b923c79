# one stacked Cc unit drawn with the error amplifier's own procedure,
# extracted flat and capacitance only into build/mim_unit, for make mim-unit
set source [open layout/core.tcl]
set text [read $source]
close $source
eval [string range $text 0 [string first "\nset cell \$env(CELL)" $text]]

file mkdir build/mim_unit
cd build/mim_unit
crashbackups stop
drc off
cellname create unit
load unit
snap internal

# the full rows' pitch, as draw_error_amp sets it
set lower_end 1.6
set pitch_x [expr {$cc_w + 0.66 + 2 * $lower_end}]
set pitch_y [expr {$cc_l + 1.49 + 2 * 2.0}]
error_amp_cc C1 C2 1 1 0 0 $pitch_x $pitch_y $lower_end

select top cell
flatten unit_flat
load unit_flat
extract style ngspice()
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o unit.spice
quit -noprompt
