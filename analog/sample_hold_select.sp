* Sample-and-hold with row select
.subckt sample_hold_select VDDA VSS VIN SAMPLE SAMPLEB NBIAS SEL SELB READ

* bias enable, released late
Xen_p en SAMPLEB VDDA VDDA sg13_hv_pmos w=1u l=0.4u
Xen_n en SAMPLEB en_tail VSS sg13_hv_nmos w=0.3u l=0.45u
Xen_tail en_tail NBIAS VSS VSS sg13_hv_nmos w=0.3u l=4u ; 0.15 uA, little kick on NBIAS
Xcen en VSS cap_cmim w=2u l=2u ; 6 fF, sets the release delay

* PMOS follower bias
Xsink sink NBIAS VSS VSS sg13_hv_nmos w=1u l=4u ; half an NBIAS unit, 0.5 uA
Xsw pgate en sink VSS sg13_hv_nmos w=1u l=0.45u
Xdiode pgate pgate VDDA VDDA sg13_hv_pmos w=5u l=1u
Xsource1 fsrc pgate VDDA VDDA sg13_hv_pmos w=5u l=1u ; 1 uA in two copies
Xsource2 fsrc pgate VDDA VDDA sg13_hv_pmos w=5u l=1u

* PMOS follower, n-well at its source
Xfollow_p VSS VIN fsrc fsrc sg13_hv_pmos w=20u l=1u ng=2

* pass gate
Xpass_n fsrc SAMPLE hold VSS sg13_hv_nmos w=0.3u l=0.45u
Xpass_p fsrc SAMPLEB hold VDDA sg13_hv_pmos w=0.3u l=0.4u

* hold capacitor
Xhold hold VSS cap_cmim w=11.5u l=11.5u ; 200 fF

* NMOS follower, body at its source
* The read line's sink in the periphery biases only the selected pixel's follower. A trickle
* holds the follower's source while its row is off, so the hold node sees the same gate
* charge at every read. Selecting the row moves the source and pulls the hold node down by
* the gate's share of that move; the trickle keeps the move, and its change with the level,
* small.
Xfollow_n VDDA hold fout fout sg13_hv_nmos w=4u l=1u
Xtrickle fout NBIAS VSS VSS sg13_hv_nmos w=1u l=4u ; 0.5 uA, a fifth of the read current

* row select onto the read line
* A wide pass gate: the selected follower's current crosses it, and the part of its resistance
* that moves with the level moves the read's gain.
Xsel_n fout SEL READ VSS sg13_hv_nmos w=10u l=0.45u ng=4 ; four 2.5 um fingers
Xsel_p fout SELB READ VDDA sg13_hv_pmos w=10u l=0.4u ng=4
.ends sample_hold_select
