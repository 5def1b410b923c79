Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures are from schematic simulations named in each entry.

Trim divider
------------

Feed-forward capacitor lifted fb at power-on
   With 1.16 pF across the upper leg (flat response at tt), fb rose 5.2 mV
   above its ratio of VOUT during a 10 us ramp of VOUT at ss_cold. The
   capacitance is high there and the tap switches conduct only above about
   1.5 V, so the capacitive ratio won over the resistive one while the 2 MOhm
   pull to the mid tap was too slow to correct it. The capacitor was reduced
   to 1.03 pF, so the capacitive ratio stays under the mid-tap ratio at the
   high-capacitance corner. The excess is now at most 23 uV (divider alone,
   direct ngspice runs at the three process corners).

Pull to the mid tap narrows the span
   The 2 MOhm pull that holds fb at the mid tap while the decoder is
   unpowered loads the selected tap through the switch tree and the string,
   so the end codes move toward the mid code by up to 0.13%. The pull was
   kept at 2 MOhm, which leaves the upward span at 4.21% or more at ss_cold
   with VOUT at 1.71 V (divider alone).

Stale values after a failed analysis in the trim walk
   A failed operating point inside the control loop left the previous code's
   plot in place, so its VOUT would have been written again. Every analysis
   now starts after ``destroy all``, and the end time of the check transient
   is written with each code so that the post script rejects a short one.
