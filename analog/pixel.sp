* OBELS column pixel
.include analog/ctia.sp
.include analog/level_shifter.sp
.include analog/packet_source.sp
.include analog/sample_hold_select.sp
.subckt pixel VDDA VDDM VDDL VSS VREF VGS1 NBIAS NCAS PCAS RST SAMPLE SAMPLEB PULSE ROW
+ IN VOUT READ

* integrator
* No device of the CTIA takes PBIAS: its port is left open, and PBIAS stays in the periphery at
* the read line's sink, out of reach of the read line's steps along the column.
XCTIA VDDA VSS IN VOUT VREF RST NBIAS NCAS PCAS ctia_pbias ctia

* packet path
* M1's source and well sit on VDDM, the column's quiet rail, never on VDDA, whose drop moves
* with the CTIAs' and the shifters' currents. D's switches sit in a well on VREF.
XLS VDDA VDDL VSS PULSE PH PHB level_shifter
XSRC VDDM IN VREF PH PHB VGS1 packet_source

* output and row select
* The row select's 3.3 V driver is a second level shifter, since the read line spans about
* 0.75 to 2.0 V and a 1.2 V gate cannot pass it.
XSH VDDA VSS VOUT SAMPLE SAMPLEB NBIAS SEL SELB READ sample_hold_select
XRS VDDA VDDL VSS ROW SEL SELB level_shifter
.ends pixel
