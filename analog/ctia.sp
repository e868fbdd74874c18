* CTIA
.subckt ctia VDDA VSS IN VOUT VREF RST NBIAS NCAS PCAS PBIAS

* tail, nine NBIAS units
* The ninth raises the input gm, so that IN sits nearer VREF under a background.
XMT1 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT2 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT3 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT4 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT5 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT6 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT7 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT8 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMT9 tail NBIAS VSS VSS sg13_hv_nmos w=2u l=4u

* input pair, output on the IN side
XM1 x1 IN tail VSS sg13_hv_nmos w=60u l=1u ng=6     ; weak inversion for gm, 4 MHz loop
XM2 x2 VREF tail VSS sg13_hv_nmos w=60u l=1u ng=6

* NMOS cascodes
XM3 VOUT NCAS x1 VSS sg13_hv_nmos w=40u l=2u ng=4   ; long L, the NMOS side sets the gain
XM4 d2 NCAS x2 VSS sg13_hv_nmos w=40u l=2u ng=4

* wide-swing PMOS mirror
* Strongly inverted, so its gm is 0.15 of the input pair's and its noise a small share of the
* output's; its pole stays far above the loop's 4.5 MHz.
XM5 p1 d2 VDDA VDDA sg13_hv_pmos w=2u l=2u
XM6 p2 d2 VDDA VDDA sg13_hv_pmos w=2u l=2u
XM7 VOUT PCAS p1 VDDA sg13_hv_pmos w=10u l=1u
XM8 d2 PCAS p2 VDDA sg13_hv_pmos w=10u l=1u

* feedback capacitor, 200 fF
XCF VOUT IN cap_cmim w=11.49u l=11.49u

* reset switch and its charge dummy
* The dummy, source and drain on IN, takes back the switch's charge into IN as RSTB rises.
* Both are NMOS with the same gate swing, so the two charges track over corners and supply.
* A PMOS switch never conducts here (1 V of drive against 2.3 V of body bias), so it could
* cancel only by its overlap, which the kit's extracted devices shorten.
XMRN IN RST VOUT VSS sg13_hv_nmos w=0.6u l=0.45u      ; twice the dummy's width, overlaps alike
XMRD IN RSTB IN VSS sg13_hv_nmos w=0.3u l=0.55u       ; L for the switch's share into IN, 0.6
XMIN RSTB RST VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMIP RSTB RST VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
.ends
