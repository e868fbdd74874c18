* Level shifter and gate driver
.subckt level_shifter VDDA VDDL VSS PULSE PH PHB

* input inverters, 1.2 V
* The second inverter drives the start-edge device, so both input gates get equal edges.
Xinv1_n pulse_inv PULSE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xinv1_p pulse_inv PULSE VDDL VDDL sg13_lv_pmos w=1u l=0.13u ; rise drives the end edge
Xinv2_n pulse_buf pulse_inv VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xinv2_p pulse_buf pulse_inv VDDL VDDL sg13_lv_pmos w=1u l=0.13u ; rise drives the start edge

* input pair
Xin_ph ph_n pulse_buf VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; start edge, wins at 1.08 V gate
Xin_phb phb_n pulse_inv VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; end edge, equal to start

* cross-coupled load
* Long and narrow, so that a slow input device at 1.08 V still overpowers it at 3.6 V and -20 C.
Xload_ph ph_n phb_n VDDA VDDA sg13_hv_pmos w=0.3u l=3u
Xload_phb phb_n ph_n VDDA VDDA sg13_hv_pmos w=0.3u l=3u

* drivers
* A strong pull-up gives the fast rise that turns a switch off. The weak pull-down gives the
* slow fall that turns the other switch on, which sets break-before-make and limits crowbar.
Xdrv_ph_p PH ph_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ; switch-off edge
Xdrv_ph_n PH ph_n VSS VSS sg13_hv_nmos w=0.3u l=2u ; switch-on edge
Xdrv_phb_p PHB phb_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
Xdrv_phb_n PHB phb_n VSS VSS sg13_hv_nmos w=0.3u l=2u
.ends level_shifter
