* Read line sink
.subckt read_sink VDDA VSS PBIAS READ

* bias from the core's PMOS line
* NBIAS dips by a few mV each time the sixteen S/Hs release their bias at once, and recovers
* over microseconds; a sink on NBIAS would move the selected follower's level through a
* readout. PBIAS carries no such load, so the sink has a mirror of its own.
XMP1 nsink PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u ; four core units, 1 uA
XMP2 nsink PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
XMP3 nsink PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
XMP4 nsink PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
XMD nsink nsink VSS VSS sg13_hv_nmos w=2u l=4u ; an NBIAS unit as a diode

* two units, 2 uA, the single channel's follower current: slews the read line at 2 V/us
XMS1 READ nsink VSS VSS sg13_hv_nmos w=2u l=4u
XMS2 READ nsink VSS VSS sg13_hv_nmos w=2u l=4u
.ends read_sink
