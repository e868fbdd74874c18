* Packet source reference
.subckt source_reference VDDM VGS1

* diode, ten units of M1's stack
* The DAC sinks its current from this diode, so each pixel's M1 carries a tenth of it.
XMPA NPA VGS1 VDDM VDDM sg13_hv_pmos w=7.5u l=20u ng=10
XMPB NPB VGS1 NPA VDDM sg13_hv_pmos w=7.5u l=20u ng=10
XMPC NPC VGS1 NPB VDDM sg13_hv_pmos w=7.5u l=20u ng=10
XMPD NPD VGS1 NPC VDDM sg13_hv_pmos w=7.5u l=20u ng=10
XMPE NPE VGS1 NPD VDDM sg13_hv_pmos w=7.5u l=20u ng=10
XMPF NPF VGS1 NPE VDDM sg13_hv_pmos w=7.5u l=20u ng=10
XMPG NPG VGS1 NPF VDDM sg13_hv_pmos w=7.5u l=20u ng=10
XMPH VGS1 VGS1 NPG VDDM sg13_hv_pmos w=7.5u l=20u ng=10
.ends source_reference
