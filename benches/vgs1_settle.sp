* OBELS VGS1 settling after a TRIM change
.param vb=1.0 t0=1u tend=41u

* supplies, reference and the subtractor's held nodes
VDDA VDDA 0 {vdd}
IREF VDDA IREF 1u
VB VB 0 {vb}
VIN IN 0 {vb}
VPH PH 0 0
VPHB PHB 0 {vdd}

* TRIM from code 0 to 16 at t0, the MSB alone, through 1 kOhm
VT4 TS4 0 PWL(0 0 {t0} 0 {t0+1n} {vdd})
VT3 TS3 0 0
VT2 TS2 0 0
VT1 TS1 0 0
VT0 TS0 0 0
RT4 TS4 T4 1k
RT3 TS3 T3 1k
RT2 TS2 T2 1k
RT1 TS1 T1 1k
RT0 TS0 T0 1k

XDAC VDDA 0 IREF T4 T3 T2 T1 T0 VGS1 trim_dac
XSUB VDDA IN VB PH PHB VGS1 subtractor

.nodeset v(VGS1)={vdd-1.9}
.csparam t0={t0} tend={tend}
.option reltol=1e-5 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save v(VGS1)
tran 10n $&tend 0 20n

* time constant from the tail of the step, where it is one exponential
meas tran v_start find v(VGS1) at=$&t0
meas tran v_end find v(VGS1) at=$&tend
let step_mv = (v_end - v_start)*1e3
if abs(step_mv) < 1
  echo "vgs1_settle: TRIM moved VGS1 by only $&step_mv mV"
  quit 1
end
let level_a = v_end - (v_end - v_start)*0.1
let level_b = v_end - (v_end - v_start)*0.01
meas tran t_a when v(VGS1)=$&level_a cross=last
meas tran t_b when v(VGS1)=$&level_b cross=last
let tau_us = (t_b - t_a)/ln(10)*1e6
let settle_1e4_us = (t_b - t0)*1e6 + tau_us*ln(100)
echo "vgs1_step_mv = $&step_mv"
echo "tau_us = $&tau_us"
echo "settle_1e4_us = $&settle_1e4_us"
.endc
.end
