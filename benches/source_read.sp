* OBELS column of packet sources: dark packets of every pixel
.include benches/source_column_fixture.sp
* Every pixel fires npk packets at 1 MHz after nidle clocks; the last nread are read.
.param trim=16 trim_prev=16 nidle=5 npk=6 nread=4 period=10
.param start={nidle} tend={(nidle + npk*period + 2)*clk}
.param per0={period} per1={period} per2={period} per3={period} per4={period} per5={period}
+ per6={period} per7={period} per8={period} per9={period} per10={period} per11={period}
+ per12={period} per13={period} per14={period} per15={period}
.param off0=0 off1=0 off2=0 off3=0 off4=0 off5=0 off6=0 off7=0 off8=0 off9=0 off10=0 off11=0
+ off12=0 off13=0 off14=0 off15=0
.param num0={npk} num1={npk} num2={npk} num3={npk} num4={npk} num5={npk} num6={npk} num7={npk}
+ num8={npk} num9={npk} num10={npk} num11={npk} num12={npk} num13={npk} num14={npk} num15={npk}
.csparam tend={tend} t_first={(start + 0.5)*clk} per_s={period*clk} npk={npk} nread={nread}

.option reltol=1e-4 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save i(vin0) i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6) i(vin7) i(vin8) i(vin9) i(vin10)
+ i(vin11) i(vin12) i(vin13) i(vin14) i(vin15) v(VGS1)
tran 1n $&tend 0 100n

* charge into each IN over its last nread packets, 20 ns before to 180 ns after each
let qsum = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let qk = 0
  let n = npk - nread
  while n < npk
    let t0 = t_first + n*per_s - 20n
    let t1 = t0 + 200n
    meas tran qa integ i(vin$k) from=$&t0 to=$&t1 > /dev/null
    let qk = qk + qa
    let n = n + 1
  end
  let q_$k = qk/nread*1e15
  let qsum = qsum + q_$k
end
let q_mean_fc = qsum/16
if q_mean_fc < 5
  echo "source_read: no packet reached IN ($&q_mean_fc fC)"
  quit 1
end
echo "q_mean_fc = $&q_mean_fc"
print q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 > source_reads.txt
.endc
.end
