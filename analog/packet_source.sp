* Packet source
.subckt packet_source VDDM IN VB PH PHB VGS1

* source M1
* Eight L = 20 um devices in series, each the unit of the periphery's reference diode, whose
* gate line VGS1 runs along the column. The source and well sit on VDDM, the quiet rail that
* carries no CTIA current.
XM1A N1 VGS1 VDDM VDDM sg13_hv_pmos w=0.75u l=20u ; stack unit, 120 um2 in all for matching
XM1B N2 VGS1 N1 VDDM sg13_hv_pmos w=0.75u l=20u
XM1C N3 VGS1 N2 VDDM sg13_hv_pmos w=0.75u l=20u
XM1D N4 VGS1 N3 VDDM sg13_hv_pmos w=0.75u l=20u
XM1E N5 VGS1 N4 VDDM sg13_hv_pmos w=0.75u l=20u
XM1F N6 VGS1 N5 VDDM sg13_hv_pmos w=0.75u l=20u
XM1G N7 VGS1 N6 VDDM sg13_hv_pmos w=0.75u l=20u
XM1H D VGS1 N7 VDDM sg13_hv_pmos w=0.75u l=20u ; drain D held at VB by M2 or M3

* switches, in an n-well on VB
XM2 IN PHB D VB sg13_hv_pmos w=0.5u l=0.4u ; pulse switch, on while PHB is low
XM3 VB PH D VB sg13_hv_pmos w=0.5u l=0.4u ; steering switch, on between pulses

* D's hold capacitor, the least MIM
XCD D VB cap_cmim w=1.14u l=1.145u
.ends packet_source
