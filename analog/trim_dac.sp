* Packet trim DAC
.subckt trim_dac VDDA VSS IREF T4 T3 T2 T1 T0 VGS1

* reference diode
* Unit: one 0.5 um finger, five L = 10 um devices in series (L = 50 um), 13 nA near Vov 0.15 V.
* Every device is built of unit fingers, so the bits keep their ratios where narrow-width
* effects bend the current of a narrow device. The diode is 70 units and the fixed part 54,
* so code 0 gives 54/70 = 0.771 x IREF and code 31 gives 85/70 = 1.214 x IREF, a range
* centred on IREF with an LSB of 1.43%.
XMRA NRA IREF VSS VSS sg13_hv_nmos w=35u l=10u ng=70 ; 70 units
XMRB NRB IREF NRA VSS sg13_hv_nmos w=35u l=10u ng=70
XMRC NRC IREF NRB VSS sg13_hv_nmos w=35u l=10u ng=70
XMRD NRD IREF NRC VSS sg13_hv_nmos w=35u l=10u ng=70
XMRE IREF IREF NRD VSS sg13_hv_nmos w=35u l=10u ng=70

* fixed part
XMFA NFA IREF VSS VSS sg13_hv_nmos w=27u l=10u ng=54 ; 54 units, always on
XMFB NFB IREF NFA VSS sg13_hv_nmos w=27u l=10u ng=54
XMFC NFC IREF NFB VSS sg13_hv_nmos w=27u l=10u ng=54
XMFD NFD IREF NFC VSS sg13_hv_nmos w=27u l=10u ng=54
XMFE VGS1 IREF NFD VSS sg13_hv_nmos w=27u l=10u ng=54

* bit 4
XM4A N4A IREF VSS VSS sg13_hv_nmos w=8u l=10u ng=16 ; 16 units
XM4B N4B IREF N4A VSS sg13_hv_nmos w=8u l=10u ng=16
XM4C N4C IREF N4B VSS sg13_hv_nmos w=8u l=10u ng=16
XM4D N4D IREF N4C VSS sg13_hv_nmos w=8u l=10u ng=16
XM4E N4E IREF N4D VSS sg13_hv_nmos w=8u l=10u ng=16
XS4 VGS1 T4 N4E VSS sg13_hv_nmos w=1u l=0.5u ; bit switch, drain side

* bit 3
XM3A N3A IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=8 ; 8 units
XM3B N3B IREF N3A VSS sg13_hv_nmos w=4u l=10u ng=8
XM3C N3C IREF N3B VSS sg13_hv_nmos w=4u l=10u ng=8
XM3D N3D IREF N3C VSS sg13_hv_nmos w=4u l=10u ng=8
XM3E N3E IREF N3D VSS sg13_hv_nmos w=4u l=10u ng=8
XS3 VGS1 T3 N3E VSS sg13_hv_nmos w=1u l=0.5u

* bit 2
XM2A N2A IREF VSS VSS sg13_hv_nmos w=2u l=10u ng=4 ; 4 units
XM2B N2B IREF N2A VSS sg13_hv_nmos w=2u l=10u ng=4
XM2C N2C IREF N2B VSS sg13_hv_nmos w=2u l=10u ng=4
XM2D N2D IREF N2C VSS sg13_hv_nmos w=2u l=10u ng=4
XM2E N2E IREF N2D VSS sg13_hv_nmos w=2u l=10u ng=4
XS2 VGS1 T2 N2E VSS sg13_hv_nmos w=1u l=0.5u

* bit 1
XM1A N1A IREF VSS VSS sg13_hv_nmos w=1u l=10u ng=2 ; 2 units
XM1B N1B IREF N1A VSS sg13_hv_nmos w=1u l=10u ng=2
XM1C N1C IREF N1B VSS sg13_hv_nmos w=1u l=10u ng=2
XM1D N1D IREF N1C VSS sg13_hv_nmos w=1u l=10u ng=2
XM1E N1E IREF N1D VSS sg13_hv_nmos w=1u l=10u ng=2
XS1 VGS1 T1 N1E VSS sg13_hv_nmos w=1u l=0.5u

* bit 0
XM0A N0A IREF VSS VSS sg13_hv_nmos w=0.5u l=10u ; 1 unit
XM0B N0B IREF N0A VSS sg13_hv_nmos w=0.5u l=10u
XM0C N0C IREF N0B VSS sg13_hv_nmos w=0.5u l=10u
XM0D N0D IREF N0C VSS sg13_hv_nmos w=0.5u l=10u
XM0E N0E IREF N0D VSS sg13_hv_nmos w=0.5u l=10u
XS0 VGS1 T0 N0E VSS sg13_hv_nmos w=1u l=0.5u
.ends trim_dac
