* CTIA bias
.subckt ctia_bias VDDA VSS NBIAS NCAS PCAS PBIAS

* beta-multiplier core, 0.25 uA a branch
XMP1 ncore PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u   ; PMOS unit, long L for matching
XMP2 PBIAS PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
XMN1 ncore ncore VSS VSS sg13_hv_nmos w=5u l=2u     ; weak inversion, like the CTIA input pair
XMN2a PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u   ; K = 8
XMN2b PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u
XMN2c PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u
XMN2d PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u
XMN2e PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u
XMN2f PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u
XMN2g PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u
XMN2h PBIAS ncore nres VSS sg13_hv_nmos w=5u l=2u
XR1a nres r1 VSS rppd w=0.5u l=133u                 ; 277 kOhm in all, rppd for its low TC and spread
XR1b r1 r2 VSS rppd w=0.5u l=133u
XR1c r2 r3 VSS rppd w=0.5u l=133u
XR1d r3 VSS VSS rppd w=0.5u l=133u

* core decoupling
* The PMOS sit in an n-well tied to VSS, so they stay in accumulation. They keep a fast
* supply ramp from coupling the core on through the Cgd of MN2 (a dead core needs the start-up).
XMC1 VSS ncore VSS VSS sg13_hv_pmos w=10u l=10u ng=2   ; two 5 um fingers, a well tap beside each
XMC2 VSS ncore VSS VSS sg13_hv_pmos w=10u l=10u ng=2
XMC3 VSS ncore VSS VSS sg13_hv_pmos w=10u l=10u ng=2

* NBIAS leg, 0.5 uA
XMP3a NBIAS PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
XMP3b NBIAS PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
XMN3 NBIAS NBIAS VSS VSS sg13_hv_nmos w=1u l=4u     ; 0.5 uA/um, as the 2u/4u sinks at 1 uA

* NCAS leg, 0.25 uA
* The strongly inverted stack sets the input-pair drains near 0.45 V, which tracks the pair's
* source closely enough over process and temperature.
XMP4 NCAS PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
XMN4a NCAS NCAS n4a VSS sg13_hv_nmos w=0.5u l=8u
XMN4b n4a NCAS n4b VSS sg13_hv_nmos w=0.5u l=8u
XMN4c n4b NCAS n4c VSS sg13_hv_nmos w=0.5u l=8u
XMN4d n4c NCAS VSS VSS sg13_hv_nmos w=0.5u l=8u

* PCAS leg, 0.25 uA
XMP5 PCAS PCAS VDDA VDDA sg13_hv_pmos w=0.5u l=30u  ; about 0.5 V across the CTIA mirror, 0.15 V over its Vdsat
XMN5 PCAS ncore VSS VSS sg13_hv_nmos w=5u l=2u

* start-up
* Pull-up 0.015 and pull-down 0.04 of the core current. While the core is off, MN2 draws
* K times the diode current, so the pull-up wins, dead goes high and MNS2 pulls PBIAS down.
* Running, the pull-down wins and MNS2 is off. About 5 nA stays in MPS1 to MPS4.
XMPS1 su1 PBIAS VDDA VDDA sg13_hv_pmos w=0.3u l=10u
XMPS2 su2 PBIAS su1 VDDA sg13_hv_pmos w=0.3u l=10u
XMPS3 su3 PBIAS su2 VDDA sg13_hv_pmos w=0.3u l=10u
XMPS4 dead PBIAS su3 VDDA sg13_hv_pmos w=0.3u l=10u
XMNS1 dead ncore VSS VSS sg13_hv_nmos w=0.3u l=3u
XMNS2 PBIAS dead VSS VSS sg13_hv_nmos w=0.3u l=4u
XMPS5 VDDA dead VDDA VDDA sg13_hv_pmos w=1u l=2u    ; lifts dead on a supply ramp
.ends
