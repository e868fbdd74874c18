* Pixel packet path
.subckt packet_path VDDA VDDM VDDL VSS VREF VGS1 PULSE IN

* level shifter and packet source
* M1's source and well sit on VDDM, the column's quiet rail, never on VDDA, whose drop moves
* with the CTIAs' and the shifters' currents.
XLS VDDA VDDL VSS PULSE PH PHB level_shifter
XSRC VDDM IN VREF PH PHB VGS1 packet_source

* wires between blocks
Cw_PULSE PULSE VSS 5f ; wire estimate
Cw_PH PH VSS 5f ; wire estimate
Cw_PHB PHB VSS 5f ; wire estimate
.ends packet_path
