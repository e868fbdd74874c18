* Packet subtractor
.subckt subtractor VDDA IN VB PH PHB VGS1

* mirror reference, ten units of M1's stack
* The DAC sinks its current from this diode, so M1 carries a tenth of it. The diode and M1
* are drawn as one structure, M1's unit in the middle of the diode's ten.
XMPA NPA VGS1 VDDA VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPB NPB VGS1 NPA VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPC NPC VGS1 NPB VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPD NPD VGS1 NPC VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPE NPE VGS1 NPD VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPF NPF VGS1 NPE VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPG NPG VGS1 NPF VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPH NPH VGS1 NPG VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPI NPI VGS1 NPH VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPJ NPJ VGS1 NPI VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPK NPK VGS1 NPJ VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPL NPL VGS1 NPK VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPM NPM VGS1 NPL VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPN NPN VGS1 NPM VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPO NPO VGS1 NPN VDDA sg13_hv_pmos w=7.5u l=10u ng=10
XMPP VGS1 VGS1 NPO VDDA sg13_hv_pmos w=7.5u l=10u ng=10

* source M1
* Sixteen L = 10 um devices in series: 120 um2 of gate for matching, 100 nA at Vov near 1.2 V.
* The high Vov halves gm against Vov 0.6 V, and with it the packet's charge noise and its
* sensitivity to a threshold shift.
XM1A N1 VGS1 VDDA VDDA sg13_hv_pmos w=0.75u l=10u ; stack unit
XM1B N2 VGS1 N1 VDDA sg13_hv_pmos w=0.75u l=10u
XM1C N3 VGS1 N2 VDDA sg13_hv_pmos w=0.75u l=10u
XM1D N4 VGS1 N3 VDDA sg13_hv_pmos w=0.75u l=10u
XM1E N5 VGS1 N4 VDDA sg13_hv_pmos w=0.75u l=10u
XM1F N6 VGS1 N5 VDDA sg13_hv_pmos w=0.75u l=10u
XM1G N7 VGS1 N6 VDDA sg13_hv_pmos w=0.75u l=10u
XM1H N8 VGS1 N7 VDDA sg13_hv_pmos w=0.75u l=10u
XM1I N9 VGS1 N8 VDDA sg13_hv_pmos w=0.75u l=10u
XM1J N10 VGS1 N9 VDDA sg13_hv_pmos w=0.75u l=10u
XM1K N11 VGS1 N10 VDDA sg13_hv_pmos w=0.75u l=10u
XM1L N12 VGS1 N11 VDDA sg13_hv_pmos w=0.75u l=10u
XM1M N13 VGS1 N12 VDDA sg13_hv_pmos w=0.75u l=10u
XM1N N14 VGS1 N13 VDDA sg13_hv_pmos w=0.75u l=10u
XM1O N15 VGS1 N14 VDDA sg13_hv_pmos w=0.75u l=10u
XM1P D VGS1 N15 VDDA sg13_hv_pmos w=0.75u l=10u ; drain D held at VREF by M2 or M3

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
