* OBELS column of packet sources: a quiet pixel's packet with its neighbours firing
.include benches/source_column_fixture.sp
* Pixel 15 fires 16 packets at 1 MHz from clock 5. Pixels 0 to 14 are silent until clock 65,
* then fire at 5 MHz to the end, on the clocks of pixel 15's own pulses among others. The
* packets 2 to 5 of pixel 15 are read with its neighbours silent and 12 to 15 with them
* firing, 6 us after they started. The packet is read to 0.005% at reltol 3e-5 (0.05% at
* 1e-4, as much as the row allows); with the shifters on the wrong rail the 20 ns maximum step
* stopped at ff on a step too small, so it is 5 ns.
.param trim=16 trim_prev=16 start=5 tend={(start + 162)*clk} nper=2
.param per0={nper} per1={nper} per2={nper} per3={nper} per4={nper} per5={nper} per6={nper}
+ per7={nper} per8={nper} per9={nper} per10={nper} per11={nper} per12={nper} per13={nper}
+ per14={nper} per15=10
.param off0=60 off1=60 off2=60 off3=60 off4=60 off5=60 off6=60 off7=60 off8=60 off9=60 off10=60
+ off11=60 off12=60 off13=60 off14=60 off15=0
.param num0=50 num1=50 num2=50 num3=50 num4=50 num5=50 num6=50 num7=50 num8=50 num9=50 num10=50
+ num11=50 num12=50 num13=50 num14=50 num15=16
.csparam tend={tend} t_first={(start + 0.5)*clk} per_s={10*clk}

.option reltol=3e-5 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save i(vin15) i(vin0) v(VGS1)
tran 1n $&tend 0 5n

* pixel 15's charge over packets 2 to 5 and 12 to 15, 20 ns before to 180 ns after each
let q_silent = 0
let q_firing = 0
foreach n 2 3 4 5 12 13 14 15
  let t0 = t_first + $n*per_s - 20n
  let t1 = t0 + 200n
  meas tran qa integ i(vin15) from=$&t0 to=$&t1 > /dev/null
  if $n < 10
    let q_silent = q_silent + qa/4
  else
    let q_firing = q_firing + qa/4
  end
end
if q_silent < 5e-15
  echo "source_crosstalk: no packet reached IN ($&q_silent C)"
  quit 1
end

* the neighbours fired: pixel 0's charge over its pulses from clock 65 on
let tn0 = t_first + 6u - 20n
let tn1 = tend - 20n
meas tran qn integ i(vin0) from=$&tn0 to=$&tn1
let neighbour_fc = qn*1e15
let q_silent_fc = q_silent*1e15
let q_firing_fc = q_firing*1e15
let crosstalk_pct = abs(q_firing - q_silent)/q_silent*100
echo "q_silent_fc = $&q_silent_fc"
echo "q_firing_fc = $&q_firing_fc"
echo "neighbour_fc = $&neighbour_fc"
echo "crosstalk_pct = $&crosstalk_pct"
.endc
.end
