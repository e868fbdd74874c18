* Column line estimates
* Resistance of one 69.6 um pixel pitch of each line as drawn, at the kit's high sheet
* resistance of Metal3 and Metal4 (0.103 Ohm/sq; 0.088 typical): VDDA and VSS 4 um of Metal4,
* 17.4 squares; VDDM, VREF and the read line 2 um of Metal3, 34.8 squares. Extraction is
* capacitance only, so the resistance is added by hand wherever the lines run.
* Capacitance of one pitch of VGS1, NBIAS or the read line where no tile's extraction holds the
* line (the column of packet sources): the drawn column's extraction less the periphery's and
* the cells' own gives NBIAS 27.8 fF, VGS1 19.5 fF and the read line 14.2 fF a pitch; the
* largest stands for all three.
.param r_rail=1.79 r_line=3.58 c_pitch=28f
