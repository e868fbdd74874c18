* Column line estimates
* Resistance of one 75 um pixel pitch of each rail, from the planned widths and the kit's
* sheet resistances (Metal3 and Metal4 0.103 Ohm/sq): VDDA and VSS 4 um of Metal4, VDDM, VREF and
* the read line 2 um of Metal3. Capacitance of one pitch of a signal line, 0.1 fF/um.
.param r_rail=1.93 r_line=3.86 c_pitch=7.5f
