* Packet subtractor
.subckt subtractor VDDA IN VB PH PHB VGS1

* mirror reference, ten units of M1's stack
* The DAC sinks its current from this diode, so M1 carries a tenth of it. The diode and M1
* are drawn as one structure, M1's unit in the middle of the diode's ten.
XMPA NPA VGS1 VDDA VDDA sg13_hv_pmos w=15u l=10u ng=10
XMPB NPB VGS1 NPA VDDA sg13_hv_pmos w=15u l=10u ng=10
XMPC NPC VGS1 NPB VDDA sg13_hv_pmos w=15u l=10u ng=10
XMPD NPD VGS1 NPC VDDA sg13_hv_pmos w=15u l=10u ng=10
XMPE NPE VGS1 NPD VDDA sg13_hv_pmos w=15u l=10u ng=10
XMPF NPF VGS1 NPE VDDA sg13_hv_pmos w=15u l=10u ng=10
XMPG NPG VGS1 NPF VDDA sg13_hv_pmos w=15u l=10u ng=10
XMPH VGS1 VGS1 NPG VDDA sg13_hv_pmos w=15u l=10u ng=10

* source M1
* Eight L = 10 um devices in series: 120 um2 of gate for matching, 100 nA at Vov near 0.6 V.
XM1A N1 VGS1 VDDA VDDA sg13_hv_pmos w=1.5u l=10u ; stack unit
XM1B N2 VGS1 N1 VDDA sg13_hv_pmos w=1.5u l=10u
XM1C N3 VGS1 N2 VDDA sg13_hv_pmos w=1.5u l=10u
XM1D N4 VGS1 N3 VDDA sg13_hv_pmos w=1.5u l=10u
XM1E N5 VGS1 N4 VDDA sg13_hv_pmos w=1.5u l=10u
XM1F N6 VGS1 N5 VDDA sg13_hv_pmos w=1.5u l=10u
XM1G N7 VGS1 N6 VDDA sg13_hv_pmos w=1.5u l=10u
XM1H D VGS1 N7 VDDA sg13_hv_pmos w=1.5u l=10u ; drain D held at VREF by M2 or M3

* switches
* The switches sit in an n-well tied to D: with the well at VDDA the body effect keeps
* an hv PMOS off at 1.0 V. A low gate turns each one on. The gate edges couple into D, and the
* packet relies on the two couplings cancelling; the kit's spread of width and length leaves a
* remainder in every packet, so both switches are small (they pass 100 nA with a few mV across).
XM2 IN PHB D D sg13_hv_pmos w=0.5u l=0.4u ; pulse switch, on while PHB is low
XM3 VB PH D D sg13_hv_pmos w=0.5u l=0.4u ; steering switch, on between pulses
.ends subtractor
