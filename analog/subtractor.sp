* Packet subtractor
.subckt subtractor VDDA IN VB PH PHB VGS1

* mirror reference, ten units of M1's stack
* The DAC sinks its current from this diode, so M1 carries a tenth of it. The diode and M1
* are drawn as one structure, M1's unit in the middle of the diode's ten.
XMPA NPA VGS1 VDDA VDDA sg13_hv_pmos w=7.5u l=20u ng=10
XMPB NPB VGS1 NPA VDDA sg13_hv_pmos w=7.5u l=20u ng=10
XMPC NPC VGS1 NPB VDDA sg13_hv_pmos w=7.5u l=20u ng=10
XMPD NPD VGS1 NPC VDDA sg13_hv_pmos w=7.5u l=20u ng=10
XMPE NPE VGS1 NPD VDDA sg13_hv_pmos w=7.5u l=20u ng=10
XMPF NPF VGS1 NPE VDDA sg13_hv_pmos w=7.5u l=20u ng=10
XMPG NPG VGS1 NPF VDDA sg13_hv_pmos w=7.5u l=20u ng=10
XMPH VGS1 VGS1 NPG VDDA sg13_hv_pmos w=7.5u l=20u ng=10

* source M1
* Eight L = 20 um devices in series: 120 um2 of gate for matching, 100 nA at Vov near 1.2 V.
* The high Vov halves gm against Vov 0.6 V, and with it the packet's charge noise and its
* sensitivity to a threshold shift.
XM1A N1 VGS1 VDDA VDDA sg13_hv_pmos w=0.75u l=20u ; stack unit
XM1B N2 VGS1 N1 VDDA sg13_hv_pmos w=0.75u l=20u
XM1C N3 VGS1 N2 VDDA sg13_hv_pmos w=0.75u l=20u
XM1D N4 VGS1 N3 VDDA sg13_hv_pmos w=0.75u l=20u
XM1E N5 VGS1 N4 VDDA sg13_hv_pmos w=0.75u l=20u
XM1F N6 VGS1 N5 VDDA sg13_hv_pmos w=0.75u l=20u
XM1G N7 VGS1 N6 VDDA sg13_hv_pmos w=0.75u l=20u
XM1H D VGS1 N7 VDDA sg13_hv_pmos w=0.75u l=20u ; drain D held at VREF by M2 or M3

* switches
* The switches sit in an n-well tied to VB, so the well's junction to the substrate and the gates'
* coupling to the well land on a driven net. On D they would follow IN's level into every
* packet. VB, IN and D are within mV of one another, so a low gate turns each switch on.
XM2 IN PHB D VB sg13_hv_pmos w=0.5u l=0.4u ; pulse switch, on while PHB is low
XM3 VB PH D VB sg13_hv_pmos w=0.5u l=0.4u ; steering switch, on between pulses

* D's hold capacitor
* While both switches are off, M1's current and the switch-off edge lift D, which would open its
* junction into the VB well and lose charge at 85 C. The least MIM (1.30 um2) holds that step
* under 0.3 V.
XCD D VB cap_cmim w=1.14u l=1.145u
.ends subtractor
