* Sample-and-hold
.subckt sample_hold VDDA VSS VIN SAMPLE SAMPLEB NBIAS SHOUT

* bias enable, released late
* EN rises with SAMPLE but falls at a small NBIAS current into Cen, about 0.1 us after the
* pass gate has opened, so the PMOS follower still absorbs the gate's charge.
Xen_p en SAMPLEB VDDA VDDA sg13_hv_pmos w=1u l=0.4u
Xen_n en SAMPLEB en_tail VSS sg13_hv_nmos w=0.3u l=0.45u
Xen_tail en_tail NBIAS VSS VSS sg13_hv_nmos w=0.3u l=4u ; 0.15 uA, little kick on NBIAS
Xcen en VSS cap_cmim w=2u l=2u ; 6 fF, sets the release delay

* PMOS follower bias
Xsink sink NBIAS VSS VSS sg13_hv_nmos w=1u l=4u ; half an NBIAS unit, 0.5 uA
Xsw pgate en sink VSS sg13_hv_nmos w=1u l=0.45u
Xdiode pgate pgate VDDA VDDA sg13_hv_pmos w=5u l=1u
Xsource1 fsrc pgate VDDA VDDA sg13_hv_pmos w=5u l=1u ; 1 uA in two copies
Xsource2 fsrc pgate VDDA VDDA sg13_hv_pmos w=5u l=1u ; low Vdsat for the top of the range

* PMOS follower, n-well at its source
Xfollow_p VSS VIN fsrc fsrc sg13_hv_pmos w=20u l=1u ng=2 ; weak inversion, Vsg 0.78 V at ss

* pass gate
Xpass_n fsrc SAMPLE hold VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum, least charge
Xpass_p fsrc SAMPLEB hold VDDA sg13_hv_pmos w=0.3u l=0.4u

* hold capacitor
Xhold hold VSS cap_cmim w=11.5u l=11.5u ; 200 fF

* NMOS follower, body at its source
Xfollow_n VDDA hold SHOUT SHOUT sg13_hv_nmos w=4u l=1u
Xload1 SHOUT NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ; two NBIAS units, 2 uA
Xload2 SHOUT NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ; slews 1 pF at 2 V/us
.ends sample_hold
