* OBELS column VGS1 settling after a TRIM change
.include benches/source_column_fixture.sp
* TRIM moves from code 0 to 16 at 200 ns, the MSB alone, with every pixel silent.
.param trim=16 trim_prev=0 start=0 tend=100u
.param per0=0 per1=0 per2=0 per3=0 per4=0 per5=0 per6=0 per7=0 per8=0 per9=0 per10=0 per11=0
+ per12=0 per13=0 per14=0 per15=0
.param off0=0 off1=0 off2=0 off3=0 off4=0 off5=0 off6=0 off7=0 off8=0 off9=0 off10=0 off11=0
+ off12=0 off13=0 off14=0 off15=0
.param num0=1 num1=1 num2=1 num3=1 num4=1 num5=1 num6=1 num7=1 num8=1 num9=1 num10=1 num11=1
+ num12=1 num13=1 num14=1 num15=1
.csparam t0=200n tend={tend}

.option reltol=1e-5 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save v(VGS1)
tran 10n $&tend 0 50n

* time constant from the tail of the step, where it is one exponential
meas tran v_start find v(VGS1) at=$&t0
meas tran v_end find v(VGS1) at=$&tend
let step_mv = (v_end - v_start)*1e3
if abs(step_mv) < 1
  echo "column_vgs1_settle: TRIM moved VGS1 by only $&step_mv mV"
  quit 1
end
let level_a = v_end - (v_end - v_start)*0.1
let level_b = v_end - (v_end - v_start)*0.01
meas tran t_a when v(VGS1)=$&level_a cross=last
meas tran t_b when v(VGS1)=$&level_b cross=last
let tau_us = (t_b - t_a)/ln(10)*1e6
echo "vgs1_step_mv = $&step_mv"
echo "tau_us = $&tau_us"
.endc
.end
