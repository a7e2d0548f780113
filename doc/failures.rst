Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
the design now carries. The runs are `signoff sim` of the named bench on the
schematic.

Common mode 165 mV under VCM
----------------------------

The first whole-filter operating point (ac bench, tt) put every integrating
node at 0.89 V against a VCM of 1.06 V. The PMOS copies ran at a lower
source-drain voltage than their diode, and the NMOS mirror of the cross path
at a lower drain voltage than its own diode, so each output sank more than it sourced,
by more than the correction devices can take. The CMFB railed, and the common mode fell until the source mirrors left saturation.
The second PMOS copy now has its own cascode and the NMOS diode is a
low-voltage cascode mirror, so both copies see the same drain voltages and the
output DC balances. The correction devices were then widened from 0.5 to
0.57 um so that the CMFB sits at its balance point at typical.

Lead too strong, Q low
----------------------

With the bank switches at L = 0.8 um the series time constant of every
branch was about 0.4 ns, and the first biquad read Q = 6.7 and -1.8 dB at the
centre (ac bench, tt). The lead was sized from the plan's lag estimate, which
was larger than the lag that the ota_ac bench measured. The lead was cut in
steps while reading the biquad's bandwidth and gain, and is now set against
the measured lag at every corner.

Trimmed bandwidth 1.05 MHz at the slow-hot crossing
---------------------------------------------------

At ss with res and cap high, 1.71 V and 85 C, the first cut trimmed to about
1.05 MHz of bandwidth and -3.9 dB (ac bench at codes 0 to 8), against the
specification's 1.0 MHz. The locked corners passed. Two causes added up: the
PMOS output cascodes (L = 0.35 um) lost most of their gain when hot, so the
output conductance of a unit rose from 0.26 to 0.36 uS while its gm fell 13%,
and the switch resistance of the bank, which set all of the lead, rose 51%.
The fix has three parts. The PMOS mirrors went from L = 0.5 to 0.35 um, which
cut the lag from 31 to 23 mrad at typical and so the lead that must cancel it.
The output cascodes went to W = 3, L = 0.6 um, with VBPC re-sized to keep both
the copy and the cascode saturated at 1.71 V, which halved the output
conductance. The lead is now split between a wide switch (W = 0.84 um a unit,
L = 0.15 um) and a 3 kohm res_high_po in series with every unit branch, which
varies less over process and temperature than the switch. The crossing now
trims to about 0.92 MHz.

PMOS cascode out of saturation at 1.71 V
----------------------------------------

With the longer output cascodes, the ota_op bench at the slow-hot crossing
read the PMOS cascode margin at -91 mV with one VBPC sizing and the PMOS copy
at -45 mV at ff_hot with another, because the cascode's gate-source voltage
tracks the corners differently from the VBPC diode. VCM was lowered by 70 mV
(the replica's source offset went from 0.30 to 0.26 V, which leaves the source
mirrors about 115 mV above saturation at every corner), and the VBPC diode is
W = 1, L = 1.5 um, which leaves at least 90 mV on both devices at every corner
and crossing.
