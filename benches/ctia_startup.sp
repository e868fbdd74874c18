* CTIA bias start-up
* Supply currents only: an extracted bias has its devices renumbered, so no device is probed.
.option reltol=1e-4 method=gear
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../analog/ctia_bias.sp
.include ../analog/ctia.sp
.param vdd=3.3

Vref vref 0 1.0

* running state, started from the running branch
Vdd_run vdda_run 0 {vdd}
Vctia_run vdda_run vdda_ctia_run 0
Rrst_run vdda_run rst_run 1k
Xbias_run vdda_run 0 nbias_run ncas_run pcas_run pbias_run ctia_bias
Xctia_run vdda_ctia_run 0 in_run vout_run vref rst_run nbias_run ncas_run pcas_run pbias_run ctia
Cdet_run in_run vref 1p
Rdet_run in_run vref 1G
Iph_run in_run vref 20n
Cload_run vout_run 0 0.3p
Xshsink_run vref nbias_run 0 0 sg13_hv_nmos w=2u l=4u
.ic v(xbias_run.ncore)=0.55 v(pbias_run)={vdd-0.85}

* supply ramp in 1 us
Vdd_fast vdda_fast 0 pwl(0 0 1u {vdd})
Vctia_fast vdda_fast vdda_ctia_fast 0
Rrst_fast vdda_fast rst_fast 1k
Xbias_fast vdda_fast 0 nbias_fast ncas_fast pcas_fast pbias_fast ctia_bias
Xctia_fast vdda_ctia_fast 0 in_fast vout_fast vref rst_fast nbias_fast ncas_fast pcas_fast pbias_fast ctia
Cdet_fast in_fast vref 1p
Rdet_fast in_fast vref 1G
Iph_fast in_fast vref 20n
Cload_fast vout_fast 0 0.3p
Xshsink_fast vref nbias_fast 0 0 sg13_hv_nmos w=2u l=4u

* supply ramp in 1 ms
Vdd_slow vdda_slow 0 pwl(0 0 1m {vdd})
Vctia_slow vdda_slow vdda_ctia_slow 0
Rrst_slow vdda_slow rst_slow 1k
Xbias_slow vdda_slow 0 nbias_slow ncas_slow pcas_slow pbias_slow ctia_bias
Xctia_slow vdda_ctia_slow 0 in_slow vout_slow vref rst_slow nbias_slow ncas_slow pcas_slow pbias_slow ctia
Cdet_slow in_slow vref 1p
Rdet_slow in_slow vref 1G
Iph_slow in_slow vref 20n
Cload_slow vout_slow 0 0.3p
Xshsink_slow vref nbias_slow 0 0 sg13_hv_nmos w=2u l=4u

.control
set num_threads=1
save i(vctia_run) i(vctia_fast) i(vctia_slow)
tran 100n 1.2m 0 1u
meas tran i_run avg i(vctia_run) from=1.15m to=1.2m
meas tran i_fast avg i(vctia_fast) from=1.15m to=1.2m
meas tran i_slow avg i(vctia_slow) from=1.15m to=1.2m
let ctia_current_ua = i_run*1e6
if ctia_current_ua < 4 or ctia_current_ua > 16
  echo "error: CTIA bias current of the running state outside 0.5x to 2x of 8 uA"
  quit 1
end

* ratio farthest from 1
let ratio_fast = i_fast/i_run
let ratio_slow = i_slow/i_run
let bias_ratio = ratio_fast
if abs(ratio_slow - 1) > abs(ratio_fast - 1)
  let bias_ratio = ratio_slow
end

echo "bias_ratio = $&bias_ratio"
echo "ratio_fast = $&ratio_fast"
echo "ratio_slow = $&ratio_slow"
echo "ctia_current_ua = $&ctia_current_ua"
.endc
.end
