* Dark packet groups
.param clk=100n n0=5
.param s0={n0 + nidle + npre*p + 1} glen={20 + 4*p + nb*p}
.param tidle={(n0 + nidle)*clk} en0={nidle > 0 ? 0 : 1}
.param s1={s0 + glen} s2={s0 + 2*glen} s3={s0 + 3*glen} nend={s0 + 3*glen + 26 + 4*p}

* group edges
* Times count falling clock edges (100 ns) from t = 0, and RST_N opens at edge 5. The bench
* sets code, the pulse period p in clocks (10 at 1 MHz, 2 at 5 MHz), nidle clocks with CODE at 0
* after RST_N opens (a wait for TRIM to settle), npre pulses before the first group and nb
* pulses between groups, all with RST closed.
* Each group stops CODE synchronously right after a pulse (edge s), so every packet runs its
* full clock and the accumulator keeps its phase. RST opens at s+2, the first read is at s+10,
* CODE returns at s+11, stops again after the fourth packet at s+11+4p, the second read is at
* s+19+4p, and RST closes with CODE back on at s+20+4p. SAMPLE falls at each read and is high
* for the first clock, so that the hold node has a DC path at the operating point.
.param a0={s0*clk} a1={s1*clk} a2={s2*clk} a3={s3*clk}
.param q={4*p*clk}

VEN EN 0 PWL(0 {en0} {tidle} {en0} {tidle+1n} 1
+ {a0} 1 {a0+1n} 0 {a0+11*clk} 0 {a0+11*clk+1n} 1 {a0+11*clk+q} 1 {a0+11*clk+q+1n} 0 {a0+20*clk+q} 0 {a0+20*clk+q+1n} 1
+ {a1} 1 {a1+1n} 0 {a1+11*clk} 0 {a1+11*clk+1n} 1 {a1+11*clk+q} 1 {a1+11*clk+q+1n} 0 {a1+20*clk+q} 0 {a1+20*clk+q+1n} 1
+ {a2} 1 {a2+1n} 0 {a2+11*clk} 0 {a2+11*clk+1n} 1 {a2+11*clk+q} 1 {a2+11*clk+q+1n} 0 {a2+20*clk+q} 0 {a2+20*clk+q+1n} 1
+ {a3} 1 {a3+1n} 0 {a3+11*clk} 0 {a3+11*clk+1n} 1 {a3+11*clk+q} 1 {a3+11*clk+q+1n} 0)
VRSTN RSTNS 0 PWL(0 0 {n0*clk} 0 {n0*clk+1n} {vddl})
VRST RSTS 0 PWL(0 {vdd}
+ {a0+2*clk} {vdd} {a0+2*clk+1n} 0 {a0+20*clk+q} 0 {a0+20*clk+q+1n} {vdd}
+ {a1+2*clk} {vdd} {a1+2*clk+1n} 0 {a1+20*clk+q} 0 {a1+20*clk+q+1n} {vdd}
+ {a2+2*clk} {vdd} {a2+2*clk+1n} 0 {a2+20*clk+q} 0 {a2+20*clk+q+1n} {vdd}
+ {a3+2*clk} {vdd} {a3+2*clk+1n} 0)
VSMP SMPS 0 PWL(0 {vdd} {clk} {vdd} {clk+1n} 0
+ {a0+2*clk} 0 {a0+2*clk+1n} {vdd} {a0+10*clk} {vdd} {a0+10*clk+1n} 0 {a0+11*clk+q} 0 {a0+11*clk+q+1n} {vdd} {a0+19*clk+q} {vdd} {a0+19*clk+q+1n} 0
+ {a1+2*clk} 0 {a1+2*clk+1n} {vdd} {a1+10*clk} {vdd} {a1+10*clk+1n} 0 {a1+11*clk+q} 0 {a1+11*clk+q+1n} {vdd} {a1+19*clk+q} {vdd} {a1+19*clk+q+1n} 0
+ {a2+2*clk} 0 {a2+2*clk+1n} {vdd} {a2+10*clk} {vdd} {a2+10*clk+1n} 0 {a2+11*clk+q} 0 {a2+11*clk+q+1n} {vdd} {a2+19*clk+q} {vdd} {a2+19*clk+q+1n} 0
+ {a3+2*clk} 0 {a3+2*clk+1n} {vdd} {a3+10*clk} {vdd} {a3+10*clk+1n} 0 {a3+11*clk+q} 0 {a3+11*clk+q+1n} {vdd} {a3+19*clk+q} {vdd} {a3+19*clk+q+1n} 0)
VSMPB SMPBS 0 PWL(0 0 {clk} 0 {clk+1n} {vdd}
+ {a0+2*clk} {vdd} {a0+2*clk+1n} 0 {a0+10*clk} 0 {a0+10*clk+1n} {vdd} {a0+11*clk+q} {vdd} {a0+11*clk+q+1n} 0 {a0+19*clk+q} 0 {a0+19*clk+q+1n} {vdd}
+ {a1+2*clk} {vdd} {a1+2*clk+1n} 0 {a1+10*clk} 0 {a1+10*clk+1n} {vdd} {a1+11*clk+q} {vdd} {a1+11*clk+q+1n} 0 {a1+19*clk+q} 0 {a1+19*clk+q+1n} {vdd}
+ {a2+2*clk} {vdd} {a2+2*clk+1n} 0 {a2+10*clk} 0 {a2+10*clk+1n} {vdd} {a2+11*clk+q} {vdd} {a2+11*clk+q+1n} 0 {a2+19*clk+q} 0 {a2+19*clk+q+1n} {vdd}
+ {a3+2*clk} {vdd} {a3+2*clk+1n} 0 {a3+10*clk} 0 {a3+10*clk+1n} {vdd} {a3+11*clk+q} {vdd} {a3+11*clk+q+1n} 0 {a3+19*clk+q} 0 {a3+19*clk+q+1n} {vdd})

* read times and windows for the control section
.csparam a0={a0} a1={a1} a2={a2} a3={a3} q={q} clk={clk} tend={nend*clk} vddl_v={vddl}
