* Packet source reference
.subckt source_reference VDDM VGS1

* diode, sixty units of M1's stack
* The DAC sinks its current from this diode, so each pixel's M1 carries a sixtieth of it. The
* diode's and the DAC's noise on VGS1 reach every M1 of the column alike; a wide diode at a
* large current keeps that common part under a tenth of a pixel's own noise.
XMPA NPA VGS1 VDDM VDDM sg13_hv_pmos w=45u l=20u ng=60
XMPB NPB VGS1 NPA VDDM sg13_hv_pmos w=45u l=20u ng=60
XMPC NPC VGS1 NPB VDDM sg13_hv_pmos w=45u l=20u ng=60
XMPD NPD VGS1 NPC VDDM sg13_hv_pmos w=45u l=20u ng=60
XMPE NPE VGS1 NPD VDDM sg13_hv_pmos w=45u l=20u ng=60
XMPF NPF VGS1 NPE VDDM sg13_hv_pmos w=45u l=20u ng=60
XMPG NPG VGS1 NPF VDDM sg13_hv_pmos w=45u l=20u ng=60
XMPH VGS1 VGS1 NPG VDDM sg13_hv_pmos w=45u l=20u ng=60
.ends source_reference
