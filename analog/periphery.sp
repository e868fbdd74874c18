* Column periphery
.include analog/ctia_bias.sp
.include analog/trim_dac.sp
.include analog/source_reference.sp
.include analog/read_sink.sp
.subckt periphery VDDA VDDM VSS IREF T4 T3 T2 T1 T0 VGS1 NBIAS NCAS PCAS PBIAS READ
+ VREF VDDL RST SAMPLE SAMPLEB

* bias, trim and the packet sources' reference
* IREF is 6 uA: the 60:1 reference diode sets 100 nA in each pixel's M1.
XBIAS VDDA VSS NBIAS NCAS PCAS PBIAS ctia_bias
XDAC VDDA VSS IREF T4 T3 T2 T1 T0 VGS1 trim_dac
XREF VDDM VGS1 source_reference

* read line's sink
XSINK VDDA VSS PBIAS READ read_sink

* VREF, VDDL, RST, SAMPLE and SAMPLEB only cross the periphery, from its pins to pixel 0.
.ends periphery
