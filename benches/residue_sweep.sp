* OBELS residue run at a matched background
.include benches/channel_fixture.sp
.param vref=1.0 iph=20n
.param trim=16 trim_prev=16

* code matched to the background: 50 nA is code 32768, 5 MHz of packets
.param code={floor(iph/50n*32768 + 0.5)}

* schedule, all on falling clock edges (multiples of 100 ns)
* The slope window lets VOUT rise about 0.8 V at any background, and the 16 packets walk it
* back at the code's own rate. The 16th carry comes c16 clocks after the accumulator leaves
* reset; CODE goes to 0 on the falling edge inside that pulse.
.param tsl={ceil(0.16p/iph/100n)*100n} c16={ceil(16*65536/code - 1e-6)}
.param ta=3u ts0={ta+0.5u} ts1={ts0+tsl} tdark={ts1+0.1u} tc1={tdark+0.4u} tp0={tc1+0.5u}
+ trel_a={tp0+0.1u} tstop_a={trel_a+c16*100n} tp1={tstop_a+0.9u}
* RST and RST_N open together at trel with the photocurrent on; CODE goes to 0 at trel+40u.
.param treset={tp1+0.2u} tc2={treset+0.2u} tvres={treset+1.9u} trel={tvres+0.3u}
+ tstop={trel+40u} tread={tstop+0.3u} tend={tread+0.4u}
.include benches/residue_run.sp
.end
