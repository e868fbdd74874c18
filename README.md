# OBELS pixel channel

OBELS is a pixel-channel macro for a short-wave infrared focal-plane readout on IHP SG13G2. A
capacitive transimpedance integrator (CTIA) integrates the detector's photocurrent on a 200 fF
feedback capacitor, and the scene background is removed during integration: a phase
accumulator fires pulses at a rate set by a 16-bit code, and each pulse takes a 10 fC packet
(100 nA for one 100 ns clock) off the integrator, a 50 mV step at its output. Each packet is
trimmed in production at 27 C by a 5-bit current DAC, and a sample-and-hold buffers the
integrator output onto the column line.

```
      CODE[15:0] CLK RST_N (1.2 V)            TRIM[4:0] (3.3 V)        IREF (1 uA in)
             |                                        |                     |
     +-------v--------+  PULSE  +---------------+  +--v---------------------v--+
     | pfm_accumulator|-------->| level_shifter |  | trim_dac                   |
     | (SystemVerilog)|  1.2 V  | gate driver   |  | 0.8 to 1.2 x IREF          |
     +----------------+         +---+-------+---+  +-------------+--------------+
                                 PH |       | PHB                | VGS1
                                    v       v                    v
                            +----------------------------------------+
              VB = VREF <---| subtractor: M1 100 nA source, M2 to IN, |
                            | M3 to VB between pulses                 |
                            +--------------------+-------------------+
                                                 | packet
   detector 1 pF || 1 GOhm || Iph               v
   (IN to VDET = VREF) ------------------> IN +------+ VOUT +-------------+ SHOUT
                                              | ctia |----->| sample_hold |------>
                      ctia_bias (start-up) -->| + Cf |      +-------------+
                                  RST (3.3 V)-|      |   SAMPLE, SAMPLEB (3.3 V)
                                              +------+
```

## Results

All six analog cells are drawn (`layout/draw_core.py` and one module a cell under `layout/`):
the CTIA, its bias, the subtractor, the trim DAC, the level shifter and the sample-and-hold, and
every channel bench simulates their extracted netlists, parallel fingers merged, with Magic's
wiring capacitance. All runs are ngspice 45 with the kit's PSP models. The figures were printed by
`signoff run signoff/obels.toml` in `.ci/run` on a clean clone of commit d7ef318 (the CTIA with
its balanced reset, its loop loaded as in the channel, the DAC with its substrate tie); the last column
names the bench that `signoff sim signoff/obels.toml BENCH --corner C` runs alone. Corners: tt
(3.3 V, 27 C), ss (3.0 V, 1.08 V logic, -20 C, worst-case passives) and ff (3.6 V, 1.32 V logic,
85 C, best-case passives). signoff labels every row of this configuration "on the schematic",
since it names the netlists of a configuration by its own cells; each run folder's
`cells.spice` holds the extracted subcircuits of all six cells. The junctions of the S/H's two
wells on signal nets are in no signed-off run (Magic does not extract them); `make
well-junctions` runs the S/H's rows with them, and the item is on the pending list.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| whole-channel residue error | +-5 mV | +0.76 mV | +0.63 mV | +0.49 mV | `channel` |
| residue error at 50 nA, code 32768 (200 packets at 5 MHz), TRIM held at 16 at every corner, own row | +-5 mV | -1.99 mV | -2.01 mV | -2.35 mV | `channel_max_rate` |
| reset's release: VOUT against the ideal ramp 0.4 us after RST opens (20 nA), as charge, own row | +-0.1 fC | -0.090 fC | -0.082 fC | -0.093 fC | `release` |
| analog power at 3.3 V | 80 uW | 48.6 uW | | | `channel` |
| packet step after 27 C trim, -20 / 27 / 85 C | 50 mV +-3% | code 16: 49.76 / 49.73 / 49.70 mV | code 24: 50.37 / 50.34 / 50.31 mV | code 9: 49.70 / 49.70 / 49.67 mV | `step_trimmed` |
| packet mismatch before trim, sigma/mean (30 samples, -20 / 27 / 85 C) | 1% (stretch 0.5%) | 0.33 / 0.31 / 0.29% | | | `step` |
| packet change 1 to 5 MHz | 0.5% | 0.0040% | 0.0040% | 0.0025% | `rate` |
| CTIA DC gain | 60 dB | 78.5 dB | 81.4 dB | 77.2 dB | `ctia_loop` |
| CTIA phase margin, VOUT loaded by the S/H and its wire as in the channel (unity gain at 10.69 / 9.80 / 11.71 MHz) | 60 deg | 71.5 deg | 72.2 deg | 70.7 deg | `ctia_loop` |
| CTIA bias start-up ratio (1 us and 1 ms ramps) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | `ctia_startup` |
| CTIA swing above VREF | 1.0 V at ss | | 1.55 V | | `ctia_swing` |
| output noise, estimate (not met, out of reach) | 700 uV (stretch) | 1059 uV | 974 uV | 1158 uV | `noise` |
| model residue less transistor residue | +-3 mV | -0.50 mV | -0.77 mV | +1.32 mV | `model` |
| accumulator bench failures, setup / hold slack over the slow and fast corners, routed violations | 0 / 0 ns / 0 ns / 0 | 0 / 4.38 ns / 0.106 ns / 0 | | | `pfm_bench`, `pfm_flow` |

The project's own rows, from its design reviews, are met at every corner: room below VREF at
least 0.31 V (0.25 V), S/H range error at most 0.26% (1%), S/H gain match at most 0.054%
(0.3%), SHOUT against VOUT residue within 0.92 mV (2 mV), a read gap of 247 ns (200 ns) and
VGS1's time constant after an MSB change of TRIM at most 2.39 us (2.85 us, a seventh of the
trim's 20 us wait). `make residue-sweep` (outside CI, about 2,800 CPU-seconds) gives the residue
error at 5, 20, 35 and 50 nA with codes matched to the background and TRIM held at 16 at every
corner: +1.46, +0.66, -0.36 and -1.99 mV at tt, +1.27
to -2.01 mV at ss and +1.29 to -2.35 mV at ff, within the 3.75 mV design target everywhere (design
notes, Reset release).

Each drawn cell is signed off on its own (`make layout`) with zero DRC errors, an LVS match, and
one row on the extracted cell at every corner:

| cell | area | row | limit | worst over tt, ss, ff |
|---|---|---|---|---|
| subtractor | 2696 um2 | packet charge change between 1 and 5 MHz | 0.5% | 0.014% (ss) |
| trim_dac | 8187 um2 | DAC range below and above IREF, -20 / 27 / 85 C | 20% | 21.5% (ss, 85 C) |
| level_shifter | 230 um2 | pulse width change between 1 and 5 MHz | +-0.5 ns | 0.0003 ns (tt) |
| ctia_bias | 2936 um2 | CTIA bias start-up ratio | 0.9 to 1.1 | 1.00 (every corner) |
| ctia | 1949 um2 | CTIA DC gain | 60 dB | 77.2 dB (ff) |
| sample_hold | 840 um2 | S/H gain at VREF against VREF - 0.2 V | 0.3% | 0.054% (ff) |

The six analog cells take 16,838 um2 together (their drawn outlines as `signoff run
signoff/CELL.toml` measures them, not yet placed as one channel); the accumulator's routed
standard cells take 2,656 um2 more (`pfm_flow`, 207 cells).

The accumulator's rows come from its Icarus benches (`rtl/tb/`: a self-checking bench against a
reference model at codes 0 to 65535 with code changes and resets in mid-run, and a reset test
from unknown state that fails on any unknown output) and from `flow/run.sh`, which takes it
through the kit's stock OpenROAD flow on sg13g2_stdcell (slow and fast corners, a 5% derate in
the SDC, a 100 ns clock) and reads the routed database: 207 cells, 2656 um2 of cells in a
102.7 x 105.8 um die. Areas are reported only. The output noise is an estimate: ngspice has no
periodic noise analysis, so the integrator's continuous-time `.noise` over 12.5 kHz to 1 GHz is
added to the reset kT/C, the S/H's kT/C and the packets' charge noise, which `obels/noise.py`
takes from `.noise` of M1's drain current weighted by the residue run's 76 packets
(`benches/noise.sp`). The packets' term alone is 846 to 955 uV, so the stretch row of 700 uV is
out of reach with this packet; the design notes give the attempts and the trade of noise against
power. Rows not yet met, and the parts not yet built, are listed in
`signoff/pending`; `make test` prints that list. The design notes hold the crossing runs, the
packet mismatch by source and the attempts on the stretch rows.

## Getting started

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP and R3 OSDI
models), Icarus Verilog 13 (for ngspice's `d_cosim`), Python 3 with pytest and NumPy, a Python with
KLayout's `klayout.db` module (`$PYTHON_EXE`), GNU make, and `signoff`, the sign-off command that
judges the benches against the specification's limits and runs DRC (KLayout), LVS and
extraction (Magic and Netgen) on the drawn cells.
The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make typical      # whole channel at tt: residue, its expected value and the error
make test         # unit tests, then signoff run over every corner, then signoff/pending
```

`make gds` draws the six analog cells into `build/gds/` with KLayout's Python module and the
kit's PCells (`$PYTHON_EXE`, which has `klayout.db`). `make extracted` extracts each drawn cell
with `signoff extract` and merges its parallel fingers into the schematic's devices
(`layout/merge_fingers.py`), the netlists that every bench simulates. `make layout` then runs
the six cells' own sign-offs: DRC, LVS, extraction and one row each. `make well-junctions` runs
the S/H's rows at tt, ss and ff with its wells' junctions added (outside CI, a few CPU-minutes).
`make trim CORNER=ss` runs the production trim at 27 C and writes the code and the step to
`build/trim/ss.txt`. `make trim-column CORNER=ss` runs the column's trim and its whole-column
read, and `make column-crosstalk` the residue with the neighbours firing (both outside CI).
`make power-up` runs the packets from a 1 us supply ramp on the channel and on the column's lone
pixel at tt, ss and ff and prints the wait after power-up (outside CI, about 90 and 115
CPU-seconds a corner). `make corners` runs `signoff run` on the channel alone. `make test` runs
the unit tests and then `signoff run` on every configuration in `signoff/`, the column's beside
the others with its log printed when it ends, even after one has failed. CI runs `.ci/run`, which installs pytest and NumPy and runs `make test`. `make
noise-check` runs the seeded transient check of the packets' noise term at tt (about 70
CPU-minutes, outside CI) and writes its figures to `build/noise_check/tt.txt`.

## Operation

VREF and VB are one net, driven at 1.0 V; the detector's far end VDET must sit at VREF so that
its shunt carries no current. IREF is a 1.0 uA reference current into the DAC. CLK runs at
10 MHz; RST, SAMPLE, SAMPLEB and TRIM are 3.3 V levels, CLK, RST_N and CODE are 1.2 V levels.

A frame starts with RST high (the integrator reset) and RST_N low. RST and RST_N are released
on the same falling clock edge. The accumulator adds CODE on every rising edge and drives PULSE
high for one clock on each carry, so the pulse rate is CODE / 65536 x 10 MHz (12452 gives
1.9 MHz); codes above 32768 are held at 32768, so pulses never merge. To end the packets, set
CODE to 0 on a falling clock edge: a pulse already under way runs its full clock and no further
pulse starts. Read VOUT, or sample it onto SHOUT, at least 0.2 us after the last pulse. Use
RST_N only for the reset phase, since pulling it low during a pulse cuts that packet short.

TRIM is static in use. After a change of TRIM, wait at least 20 us before a packet is read:
VGS1, the gate line of the packet source, settles with a time constant of up to 2.4 us. After
power-up, wait at least 30 us before the first frame: VGS1 rises with VDDA and the DAC then
pulls it down to its level, so the first packets are short (`make power-up`, extracted channel
from a 1 us supply ramp, TRIM 16: the packets are within a tenth of a trim LSB of the settled
step from 27.7, 25.7 and 29.7 us after the ramp at tt, ss and ff, read in windows 2 us apart).
VB also biases the n-well of the subtractor's switches, so it carries that well's junction
(about 10 fF) and must be driven, never left to float.

The residue error falls as the background grows, from +1.46 mV at 5 nA to -2.35 mV at 50 nA
with code 32768 (the worst over tt, ss and ff, `make residue-sweep` on the extracted channel,
TRIM held at 16 at every corner): under a background the integrator's input sits a few tenths
of a mV below VREF, which both lags the final read and changes the charge that the switches'
common node adds to every packet. After the 27 C trim the packet is 50 mV x Cf, so code 32768
subtracts at most 5 MHz x 50 mV x Cf, which at ff (Cf about 182 fF, the 20 nA photocurrent
over the slope of 0.110 V/us that `signoff sim signoff/obels.toml channel --corner ff` prints
on the extracted channel)
is about 45 nA, below 50 nA; with the trimmed codes a 50 nA background at code 32768 fails at ss and
ff, because VOUT leaves its range within the 40 us run.

The sample-and-hold tracks while SAMPLE is high and holds when it falls. When SAMPLE rises,
the follower's start draws about 120 nA from VOUT for some 0.3 us, which moves VOUT by up to
10 mV until the follower has settled (no charge is lost from Cf), so read VOUT only at the end of
a sample window or at least 0.5 us after SAMPLE rises. Its input range is
VREF - 0.25 V to VREF + 1.0 V at every corner, and its gain (about 0.992) must be divided out;
the trim measures it from a VREF step of -0.2 V with RST closed.

### Frame schedule

`make model` predicts a 10 ms frame in which the photocurrent rises in twenty steps of 0.2% of a
20 nA background, one step every 0.5 ms. The code is set once for each pixel from the
background, code = round(Ib / (Cf x packet x 10 MHz) x 65536), which is 13075 at tt. It is held
through the frame, so every window holds the same number of packets and the packet's own error
cancels between windows. Each step holds four windows of 125 us (1250 clocks). The times below
are falling clock edges from the window's start:

| edge | action |
|---|---|
| 0 | RST high and RST_N low (reset); CODE at the frame's code |
| 9 to 17 | SAMPLE high; it falls at edge 17 for the reset read |
| 20 | RST and RST_N released on the same edge |
| 1241 | SAMPLE rises |
| 1246 | CODE set to 0 |
| 1249 | SAMPLE falls: the window's read, 0.3 us after CODE stops |
| 1250 | edge 0 of the next window |

One background-only window comes before the frame and serves as the reference. Each window's
current is recovered as (read - reset read, divided by the S/H gain, plus N x packet) x Cf /
122.9 us, where N is the accumulator's count. Each step's value is the mean of its four windows
less the reference. At tt the output stays between VREF and VREF + 0.55 V, inside the S/H's
input range and the CTIA's measured swing. The model reports any window outside the measured
limits as clipped and gives no result for that frame. Its figures are the model's: at tt every
step is recovered within 0.48% of a step, with 3.5% of a step of noise (an estimate), and the
packet's spread before trim (0.35%) is a fixed pattern that each pixel's background window
removes. `make model` and the plots of `make trim-sweep` and `make plots` need matplotlib,
which their `pydeps` step installs with pip where it is missing; `make datasheet` writes
`docs/datasheet.md` from the last `signoff run` of every configuration and the model's frame.

## Column

The column holds sixteen pixels and one periphery, at the pixel 0 end (`analog/obels_column.sp`).
The pixel keeps the channel's CTIA, level shifter and packet source; its S/H drives a row-select
pass gate onto the column's read line, and its logic slice runs its own accumulator. The
periphery holds the shared trim: IREF's input, `trim_dac` and M1's reference diode on VGS1 (60
times an M1, so that the noise it gives every pixel alike stays under a tenth of a pixel's own),
with `ctia_bias` and the read line's sink.

Both are drawn as tiles that abut: `pixel` (`layout/pixel_cell.py`, 97.0 x 69.6 um, 6,751 um2,
at a pitch of 69.6 um along the column) and `periphery` (`layout/periphery_cell.py`, 148.4 x
202.7 um, 30,104 um2); `layout/column_cell.py` abuts sixteen pixels on the periphery into the
drawn column, 148.4 x 1316.3 um (195,507 um2, 12,219 um2 a pixel with its sixteenth of the
periphery, the pixel's logic aside), against 16,838 um2 for the single channel's six cells. The
pixel's logic slice, a standard-cell block beside the tile, is not hardened yet: the single
channel's accumulator alone routed to 2,656 um2 of cells, and the slice adds its two 16-bit code
registers and the row token, so a pixel takes the tile's 6,751 um2 and at least that much more. The
shared lines run along the column on Metal3 (READ, VDDM and VREF 2 um, the bias and control
lines 1 um) and Metal4 (VDDA and VSS, 4 um); PULSE, ROW, IN and VOUT leave each tile at its
right edge. Each tile and the drawn column pass DRC and LVS (`signoff/pixel.toml`,
`signoff/periphery.toml`, `signoff/column_layout.toml`), and every column bench simulates the
tiles' extracted netlists.

![pixel tile](docs/layout_pixel.png) ![periphery](docs/layout_periphery.png)

![drawn column, periphery at the left](docs/layout_column.png)

```
            periphery                                  pixel k (k = 0 .. 15)
  TRIM[4:0] IREF                            +-----------------------------------------------+
     |       |                              | pixel_logic: accumulator, code word, row token |
  +--v-------v--+ VGS1 (every M1 gate)      +-----+--------------------------------+--------+
  | trim_dac    |---------------------------+     | PULSE                           | ROW
  | reference   | VDDM (M1 sources only)    |  +--v-----------+              +------v------+
  |   diode     |---------------------------+--| packet_path  | IN +------+  | row driver  |
  +-------------+                           |  | M1 M2 M3 C_D |--->| ctia |  +--+-------+--+
  +-------------+ NBIAS NCAS PCAS           |  +--------------+    |  Cf  |     | SEL   | SELB
  | ctia_bias   |---------------------------+--------------------->|      |  +--v-------v--+
  +-------------+ VREF (and VB)             |                      +--+---+  | S/H, follower|
  +-------------+                           |                   VOUT  +----->|  pass gate   |
  | read sink   |<------------- READ -------+------------------------------- +--------------+
  +-------------+                           +-----------------------------------------------+
```

### Column results

Rows of `signoff/column.toml` (the project's own), printed by `signoff run` in `.ci/run` on a
clean clone of commit d7ef318. Every figure is on extracted netlists: the two drawn tiles where a
bench holds whole pixels or the periphery, the drawn blocks where it holds the column of packet
sources (the trim, spread, crosstalk, settling and noise rows); the kit's buffer that stands for
a pixel's logic is its SPICE netlist. The trim and spread rows run on the column of packet
sources with one pixel whole beside it, `column_read` on the whole column. The two read rows
are not met and stand on the pending list (design notes, The column on its drawn tiles).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| packet step of every pixel after the shared 27 C trim, -20 / 27 / 85 C, lowest and highest | 50 mV +-3% | code 17: 50.09 to 50.15 mV | code 24: 50.03 to 50.13 mV | code 10: 50.09 to 50.14 mV | `column_trim` |
| pixel-to-pixel packet sigma after each sample's own trim (3 samples of 16 pixels, 27 C) | 0.5% | 0.13 to 0.16% | | | `column_spread` |
| quiet pixel's packet with fifteen neighbours at 5 MHz, against all silent | 0.05% | 0.004% | 0.007% | 0.0001% | `source_crosstalk` |
| noise common to the column against a pixel's whole noise, 100 Hz to 1 GHz | 10% | 6.4% | 6.7% | 6.0% | `column_noise` |
| read gain through the row select against the single channel's S/H (not met, pending) | 0.3% | 0.35% | 0.35% | 0.33% | `column_read` |
| read line's change over a 0.5 us row's last 100 ns (not met, pending) | 0.05 mV | 0.074 mV | 0.12 mV | 0.05 mV | `column_read` |
| residue error of a column pixel (20 nA, code 12452) | +-5 mV | +0.69 mV | +0.76 mV | +0.64 mV | `lone_pixel_residue` |
| residue on the read line less the residue on VOUT | +-2 mV | -1.57 mV | -1.95 mV | -1.66 mV | `lone_pixel_residue` |
| VGS1 time constant with sixteen gates, after an MSB change of TRIM | 4.28 us | 2.83 us | 2.56 us | 3.19 us | `column_vgs1_settle` |
| power a pixel, the periphery shared over 16 | 80 uW | 35.4 uW | | | `lone_pixel_residue` |
| column logic's bench and reset test: failures | 0 | 0 | | | `column_logic` |

The tiles' own rows (`signoff/pixel.toml`, `signoff/periphery.toml`, `signoff/column_layout.toml`,
same run): the tile's dark packet step through its own CTIA at code 16 reads 49.55, 45.07 and
54.94 mV at tt, ss and ff (43 to 62 mV, the trim's reach with 2 LSB to spare); the periphery's
DAC range at a pixel is at least 21.3% (20%); the drawn column's read line, unpowered, carries
0.41 pF (1 pF).

A column pixel draws 35.4 uW at tt with a sixteenth of the periphery's power, against 48.6 uW
for the single channel, and the column 567 uW (the 60:1 reference's 5 uA more is 1.0 uW a
pixel). The residue with the fifteen neighbours' packet
paths firing at 5 MHz, `make column-crosstalk` (outside CI, about 23 CPU-minutes a corner, run on
commit 571ef30's tiles), is +0.69, +0.70 and +0.66 mV at tt, ss and ff, within 0.07 mV of the
lone pixel's; its read-line residue there is -1.91, -2.25 and -2.05 mV, past the 2 mV that the
lone pixel's row holds (the read gain, on the pending list). `make trim-column CORNER=c` runs
the trim and then reads every whole pixel's step through its S/H and the read line at the found
code, and writes the code, the mean and each pixel's step to `build/trim/column-c.txt`. At ss on
the tiles (36 minutes and 2,173 CPU-seconds on one core) it kept code 24, the two reads after an
MSB change at ss, -20 C agreed within 0.0027 LSB, and the sixteen whole pixels read 49.35 to
49.61 mV at 27 C through the read line, 1.3% below the 50.08 mV of the column of packet sources
scaled by the lone pixel (0.5% on the schematic column), the first rows highest: the read
line's first-row settling, on the pending list.

### Column operation

Load the codes after CLR_N: hold SHIFT high for 16 rising clock edges with each pixel's code on
CODE[15:0], pixel 15's first, then raise LOAD for one edge; every pixel takes its new code on
that edge, and the accumulators run on it from the next. Shifting never disturbs the running
codes, so the next frame's codes can be shifted in during a frame. RST_N restarts every
accumulator, as in the single channel, and keeps the codes; CLR_N clears the codes, the chain
and the row token. To read the rows, raise ROW_IN with ROW_STEP for one edge, which selects
pixel 0, and step ROW_STEP once a row; the column's benches use rows of 0.5 us. Read a row in
its last 100 ns, and keep RST and SAMPLE still while rows are read out, since sixteen outputs
or S/Hs switching at once move the shared bias lines. After a change of TRIM, wait at least
30 us before a packet is read: VGS1 carries sixteen M1 gates and the reference diode, and
settles with a time constant of up to 3.2 us. After power-up, wait at least 25 us before the
first frame (`make power-up`, the lone pixel's deck on the extracted tiles from a 1 us supply
ramp, TRIM 16: its packets are within a tenth of a trim LSB of the settled step from 19.9, 19.9
and 21.9 us after the ramp at tt, ss and ff). VDDM is the quiet rail of the reference and the M1s: connect it to the analog
supply at the pad, apart from VDDA, since no CTIA or shifter current may flow in it.

| port | level | function |
|---|---|---|
| VDDA, VDDM | 3.0 to 3.6 V | analog supply; quiet source rail of the reference and the M1s |
| VDDL, VSS | 1.08 to 1.32 V, 0 V | logic supply, ground |
| VREF, IREF | 1.0 V, 6.0 uA in | reference level; the trim's reference current, six times the single channel's |
| CLK, RST_N, CLR_N, SHIFT, LOAD, CODE15 to CODE0, ROW_STEP, ROW_IN | VDDL | clock, accumulator restart, clear, code chain, row token |
| TRIM4 to TRIM0, RST, SAMPLE, SAMPLEB | VDDA | shared trim, integrator reset, S/H control |
| IN0 to IN15, VOUT0 to VOUT15 | | each pixel's detector input and integrator output |
| READ | about 0.75 to 2.0 V | the column's read line |

## Ports

| port | level | function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply |
| VDDL | 1.08 to 1.32 V | logic supply |
| VSS | 0 V | ground |
| VREF | 1.0 V | integrator reference and packet steering level (VB) |
| IREF | 1.0 uA in | DAC reference current |
| CLK | VDDL | 10 MHz clock |
| RST_N | VDDL | accumulator reset, active low |
| CODE15 to CODE0 | VDDL | pulse-rate code |
| TRIM4 to TRIM0 | VDDA | packet trim code, static |
| RST | VDDA | integrator reset, active high |
| SAMPLE, SAMPLEB | VDDA | sample-and-hold control, complementary |
| IN | near VREF | detector input |
| VOUT | VREF - 0.25 V to VREF + 1.0 V | integrator output |
| SHOUT | | sample-and-hold output |

## Files

`analog/` holds one SPICE subcircuit a block (`obels_channel.sp` is the channel's top,
`obels_column.sp` the column's and the drawn column's netlist `column_array`, with `pixel.sp`,
`periphery.sp` and the column's line resistances in `column_lines.sp`), `rtl/` the accumulator, the column's logic and their benches (`rtl/tb/`),
`flow/` the accumulator's OpenROAD flow script and configuration,
`benches/` the ngspice decks, `layout/` the drawing script (with one module for each of the CTIA,
its bias and the S/H, the column's blocks, the two tiles and the column) and the finger merge,
`obels/` the Python measurement scripts and the trim search, `tests/` their unit tests and the
planted faults, `signoff/` the configurations (the channel, the column, one for each drawn
cell and tile, the drawn column, and their shared corners) and the pending list, and `docs/`
the design review, the design notes and a picture of each of the six drawn cells, the two tiles
and the column (written by `layout/draw_core.py build/gds docs`, `layout/pixel_cell.py`,
`layout/periphery_cell.py` and `layout/column_cell.py` with the same arguments).
