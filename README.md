# wurquadmix

wurquadmix is the second downconverter of a 2.4 GHz low-IF receiver on SKY130. It
takes the 188 MHz first IF from a 100 ohm differential source to a 10 MHz second IF
through a passive double-quadrature Weaver mixer, and its main figure is image
rejection at IF2. The LO runs at 178 MHz on the low side, so the image sits at
168 MHz. The mixer switches are padded by matched res_high_po isolation and
polyphase resistors, so the conversion gain of each path is set by resistor ratios
rather than by switch on-resistance. A matched I/Q pre-amplifier follows the first
IF2 polyphase stage, so the noise of the later stages and of the output amplifier
counts divided by its gain. The circuit is a 1.8 V port of the 3.3 V design in
F. Behbahani et al., "A 2.4-GHz Low-IF Receiver for Wideband WLAN in 0.6-um CMOS:
Architecture and Front-End", IEEE Journal of Solid-State Circuits, 2000 (sections
IV-C to IV-E).

## 1 Block diagram

The chain is shown below, with the drawn block marked.

```
            vdda                                                                        vdda
             |                                                                           |
 if1_p --+--[if1_amp]--+--[ppf_if1]==4==[mixer_core]==4==+==[if2_pre] I ==+==[ppf_if2]==+==[if2_amp]--> if2_p
 if1_n --+  cascode CS |   2 stages,     16 switches,     |   CS pair,     |  stages    |   CS pair,      if2_n
            + followers|   400 ohm       8 isolation R,   +==[if2_pre] Q ==+  2 to 5    |   followers
                       |                 IF2 stage 1                                   +==[if2_term]
                       |                 (drawn)                                          Q phases, copy
 lo_ip lo_qp lo_in lo_qn --[lo_drv] x 4 --> switch gates                                  of if2_amp
   (vddlo)                                          [bias_gm] constant-gm reference, nbias ncas ngate
```

Phase order is I+, Q+, I-, Q- everywhere, and LO_Q lags LO_I by 90 degrees. The
wanted tone leaves the mixer with Q2 lagging I2, and the IF2 polyphase filter
passes that sequence and rejects the other. Stage 1 of the IF2 filter sits in the
drawn mixer core. Two identical pre-amplifiers (if2_pre) follow it, one on the I
phases and one on the Q phases, and drive stages 2 to 5. Only the I phases are
amplified to the output. The Q phases see an exact copy of the output amplifier with
a copy of the load (if2_term), so the last filter stage is loaded equally.

The blocks are listed below.

| block | file | function |
|---|---|---|
| bias_gm | xschem/bias_gm.sch | constant-gm reference with start-up; nbias, ncas and ngate lines, each with 14.5 pF of MIM decoupling |
| if1_amp | xschem/if1_amp.sch | ac-coupled cascode CS pair with 380 ohm loads, 1.84 mA NMOS followers |
| ppf_rc | xschem/ppf_rc.sch | one four-phase RC polyphase stage |
| ppf_if1 | spice/ppf_if1.spice | two 400 ohm stages, 200 and 170 MHz |
| lo_drv | xschem/lo_drv.sch | tapered CMOS inverter chain, one per LO phase |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | 16 switches, 8 isolation resistors of 500 ohm, IF2 stage 1 (500 ohm, 19.5 MHz) |
| if2_pre | xschem/if2_pre.sch | ac-coupled CS pair, W 200 / L 1 um, 0.75 mA tail at L 3 um, 67 ohm degeneration a side, 1.8 kohm loads, each resistor sized for the I/Q gain match |
| ppf_if2 | spice/ppf_if2.spice | IF2 stages 2 to 5, 0.7 to 2 kohm |
| if2_amp | xschem/if2_amp.sch | ac-coupled CS pair, W 400 / L 0.5 um, 2 kohm loads, 0.14 mA followers |
| if2_term | xschem/if2_term.sch | copy of if2_amp and of the 10 kohm and 2 pF load on the Q phases |
| wurquadmix | spice/wurquadmix.spice | top cell |

The top cell's ports are listed below. Both supplies are tied to one 1.62 to 1.98 V
supply in every testbench.

| port | direction | description |
|---|---|---|
| if1_p, if1_n | in | IF1 input, ac-coupled on chip |
| lo_ip, lo_qp, lo_in, lo_qn | in | four-phase LO, CMOS levels, 178 MHz |
| if2_p, if2_n | out | IF2 output, into 10 kohm in parallel with 2 pF |
| vdda | supply | amplifiers and bias |
| vddlo | supply | LO drivers |
| vss | ground | ground and substrate |

## 2 Results

The table below gives the figures of the specification's rows and the project's own
rows as printed by `signoff run signoff/wurquadmix.toml` in the CI run of `.ci/run`
on a clean clone at commit edc461b, which ended in SIGNOFF PASS for both
configurations. Every chain bench simulated the extracted mixer core (capacitance
only, parallel fingers merged, section 3) with the other blocks as schematics. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 105 C, low). The model column gives the system
model's figures (section 2.3) from the model bench, tt in the same CI run and the
other corners from `make model_band`.

| row | figure | limit | tt | ss_cold | ff_hot | source | status | model (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|---|---|---|
| ir_tt | image rejection, 10 MHz IF2 (dB) | >= 50 | 73.2 | | | extracted core | met | 72.1 |
| ir_corners | image rejection (dB) | >= 40 | 73.2 | 65.8 | 71.1 | extracted core | met | 72.1 / 65.5 / 68.8 |
| ir_mc | image rejection, least of 8 mismatch seeds (dB) | >= 40 | 67.1 | 61.8 | 62.6 | extracted core | met | |
| gain | IF1 pins to IF2 output, into 10 kohm and 2 pF (dB) | >= 0 | 9.94 | 8.29 | 11.33 | extracted core | met | 9.87 / 8.28 / 11.23 |
| idd | supply current, LO drivers included (mA) | <= 12 | 10.79 | 7.90 | 15.31 | extracted core | met (row at tt) | |
| if1_gain | IF1 amplifier gain, loaded (dB) | 6 to 10 | 9.25 | 8.77 | 9.55 | extracted core | met | |
| noise | input-referred at 10 MHz, estimate (nV/rtHz) | <= 20 | 14.5 | 14.0 | 14.9 | extracted core | met | |
| noise_ss_hot | the same at ss, 1.62 V, 105 C, passives high | <= 20 | | 19.2 | | extracted core | met (own row) | |
| noise_ff_cold | the same at ff, 1.98 V, -40 C, passives low | <= 20 | | | 11.1 | extracted core | met (own row) | |
| iip3 | two-tone IIP3, 187 and 189 MHz (dBm) | >= -10 | -6.63 | | | extracted core | met | |
| startup | reference current ratio after a supply ramp | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic (bias_gm alone) | met | |
| bias_settle | overshoot of nbias after a 2 uA step into the bias loop (%) | <= 10 | 0.0005 | 0.0014 | 0.0001 | extracted core | met (own row) | |
| model_ir | model against transistors, 188 and 169 MHz (dB) | <= 3 | 0.84 | | | model and extracted core | met | 0.06 / 1.89 (not rows) |
| model_ir_edge | the same at 192 and 163 MHz (dB) | <= 3 | 0.72 | | | model and extracted core | met (own row) | 4.31 / 0.02 (not rows) |
| model_band | model, 5 to 15 MHz, stretch (dB) | >= 55 | 64.0 | | | model | met (stretch) | 64.0 / 61.7 / 60.2 |

model_ir is judged at the bench's own pair, 188 and 169 MHz, with the model bench's
own chain run at reltol 1e-4 (72.97 dB against the model's 72.13 dB at tt), and
model_ir_edge at 192 and 163 MHz at reltol 3e-4 (65.10 against 64.38 dB). The two
own noise rows hold crossed corners at which the noise once came close to the limit
(doc/records.rst section 3). The drawn core's own configuration,
`signoff run signoff/mixer_core.toml`, read a gain spread of 0.0040 to 0.0091 dB
(at most 0.15) and core_sequence of -84.3 to -78.9 dBc (at most -70, worst at
ss_cold), with zero DRC errors and an LVS match. All four planted faults were
caught: startup_removed read 0 at every corner, ppf_if2_cap_decade read 44.4 dB
at tt, m5_gate_wrong_phase failed LVS and track_order_fixed read -62.5 to
-60.7 dBc. The same run printed the figures below, which no row limits. The IIP3
shares are referred to the available power of the source and add as 1/P.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| level at the if2_pre inputs over the IF1 pins (dB) | -4.75 | -5.60 | -4.12 |
| image in the passing sequence at the mixer outputs (dBc) | -89.3 | -88.8 | -70.9 |
| the same at the IF2 filter output (dBc) | -83.8 | -83.8 | -69.8 |
| drift of the if2_pre gate common mode over the window (mV) | 0.19 | 0.30 | 0.11 |
| drift of the if2_amp gate common mode over the window (mV) | 0.14 | 0.16 | 0.09 |
| ripple on ncas at -30 dBm per tone (mV peak to peak) | 0.14 | 0.15 | 0.14 |
| noise of if2_amp, stages 2 to 5, if2_pre, mixer_core, if1_amp (nV/rtHz, input-referred) | 8.8, 7.6, 6.8, 3.9, 3.4 | 8.8, 7.1, 6.3, 3.7, 3.1 | 8.7, 7.7, 7.3, 4.1, 3.6 |
| IIP3 share of if1_amp, if2_pre, stages 2 to 5 with if2_amp (dBm) | -2.19, +0.17, -2.81 | | |

Against the run at 8dfd12e, the image rejection rose from 72.0 to 73.2 dB at tt and
from 64.3 to 65.8 dB at ss_cold, and the least ir_mc seed from 56.2 to 61.8 dB, by
the if2_pre resize of section 2.2. The IF1 followers were trimmed from 2 to
1.84 mA to bring the nominal supply current at tt from 11.17 to 10.79 mA, so that a
mismatch seed (the highest of the eight at tt drew 11.44 mA) stays under the 12 mA
row. That trim costs 0.9 dB of the IF1 amplifier's intercept share, and the chain's
IIP3 moved from -6.53 to -6.63 dBm. The MIM bottom plates added to the wire loads
took 0.14 dB of gain.

### 2.1 Limits of the figures

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
chain is run by .noise with the switches held static in each of the four states
with two adjacent LO phases on, and the output noise is referred to the input by
the conversion gain of the bench's own transient run.

Image rejection near 80 dB at the bench's tone pair sits on the simulator's
numerical floor, which is -70 to -85 dBc near 9 MHz at the default tolerances.
chain_tone therefore runs at reltol = 3e-4, where the figure of the schematic at
ff_hot moved from 60.6 to 67.2 dB and did not move again at 1e-4
(doc/notes/rejection_ff_hot.rst). Figures above about 70 dB are good to a few dB
only.

### 2.2 Mismatch

`ir_mc` runs chain_tone with eight fixed mismatch seeds at each corner on the
extracted core. In the CI run above the seeds read 67.1 to 97.2 dB at tt, 61.8 to
78.2 dB at ss_cold and 62.6 to 99.9 dB at ff_hot. `make mc100` runs 100 seeds at tt
and ff_hot. On the resized chain at fe33b48 their least is 62.9 and 61.2 dB, their
mean 71.8 and 70.7 dB and their sigma 6.04 and 7.29 dB, against 54.6 and 56.5 dB,
66.5 and 65.0 dB and 6.65 and 5.47 dB before the resize (doc/records.rst section 4,
doc/mc100_hist.png). The random leak beyond the nominal one is 2.83e-4 rms at tt and
3.18e-4 at ff_hot, against about 5.7e-4 before.

The image leak L (image over wanted at the output, each over its own input tone, a
complex ratio) was measured class by class with one element of each class
perturbed (`make classes`, doc/notes/mismatch_classes.rst). The rms share of a
class is sqrt(N) abs(S) sigma, with S the leak's sensitivity to one element and
sigma that element's mismatch from the kit's coefficients and its size. The
largest shares are given below, at tt on the chain as first signed off (commit
756ab9b) and on the resized chain (commit fe33b48) at tt and ff_hot.

| class | N | first, tt | resized, tt | resized, ff_hot |
|---|---|---|---|---|
| isolation resistors of mixer_core | 8 | 1.84e-4 | 1.85e-4 | 1.76e-4 |
| IF2 stage-1 resistors | 4 | 1.29e-4 | 1.28e-4 | 1.22e-4 |
| if2_pre tail, I against Q | 2 | 6.38e-4 | 1.12e-4 | 1.05e-4 |
| if2_pre degeneration | 4 | 1.14e-4 | 0.48e-4 | 0.57e-4 |
| IF2 stage-2 resistors | 4 | 0.48e-4 | 0.48e-4 | 0.54e-4 |
| if2_pre loads | 4 | 0.83e-4 | 0.39e-4 | 0.54e-4 |
| if2_pre gate-bias resistors | 4 | 1.52e-4 | 0.17e-4 | 0.26e-4 |
| every other class, root-sum-square | | 0.3e-4 | 0.3e-4 | 0.4e-4 |
| root-sum-square of all | | 7.1e-4 | 2.65e-4 | 2.62e-4 |

On the first chain the if2_pre tail devices (W 205 / L 0.5 um, one for each
pre-amplifier) gave 81% of the leak power: a threshold step moves one tail's
current and so that pre-amplifier's gain against the other's, and behind stage 1
the image is only about 9 dB under the wanted tone. At a fixed current a device's
current mismatch falls as one over its length, so the tails went to L 3 um at the
same 0.75 mA at tt. The gate-bias resistors (a 0.69 um wide unit), the
degeneration and the loads were redrawn as wider or longer units of the same
resistance. What is left is mostly the core's isolation and stage-1 resistors,
which are drawn at the kit's widest unit and would need more layout area.

Devices written with m = N share one mismatch draw, and resistors written with
mult = N have their sigma divided by the square root of N. The resistors are written
with mult, so their figures are right. The MIM capacitors of the schematic cells
are written with MF and m, so each array gets the sigma of one unit, which is
pessimistic by the square root of its unit count (8 for the if2_pre coupling
capacitors). The drawn core is extracted unit by unit, so its capacitors draw one
sigma a unit, and each switch is written as one 7.5 um finger with m = 20 and
mult = 20, so its mismatch term uses the area of the whole switch. The if2_pre
loads are single units, and its input devices single instances of W 200 um, so
neither is affected.

### 2.3 System model

`model/system.py` writes the chain as phasor transfers per phase. The IF1
amplifier and filter give the four IF1 phases per volt at the pins. Each switch
multiplies its IF1 phase by its on-time, whose first Fourier coefficient c1 is read
at the switch gate with the LO running, so a tone above the LO lands at IF2 through
conj(c1) and the image below it through c1 with its phasor conjugated. The mixer
paths are 2 x 4 matrices from the IF1 filter outputs to the stage-1 outputs, one
for each static LO state, split into one matrix per LO phase. if2_pre, stages 2 to
5 and the output amplifier are 2 x 2 (I, Q) transfers. Every matrix comes from the
block runs of `model/blocks.py` at the same corner: .ac of the whole chain in each
of the four static LO states, with ac-only current injections at the IF1 filter
outputs and at the stage-1 outputs, so every block keeps its real source and load.
A single mis-sized element therefore shows up in the model as it does on the
transistors.

The static LO states hold the switches still, so they miss two effects of the
running LO: the stage-1 voltage is chopped back onto the IF1 filter outputs through
the isolation resistors, and each resistor node carries its charge from one mixer
node to the next at every switching. An isolation resistor 2% high was read 2.3 to
2.7 dB optimistic for that reason. `model/commutation.py` therefore builds the
stage-1 outputs from runs of the core's ports with one switch phase on at a time at
every LO sideband up to the fifth harmonic, a sweep of one switch's gate, and each
resistor node solved over one LO period with the measured gate waveforms
(doc/notes/model_isolation_resistor.rst). With it the model reads that case within
0.05 dB at 188 and 169 MHz and 0.98 dB at 192 and 163 MHz (`make model_isolation`).

The command bench `model` (`python3 -m model.bench`) runs those block simulations
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, takes the tones, qdeg and the
start state from signoff's parameters (and refuses a parameter it cannot take),
evaluates the model, and runs two chain transients of its own. The first is at the
bench's pair, 188 and 169 MHz, at reltol 1e-4, whose numerical floor lies about
10 dB under chain_tone's, and model_ir is the difference there. The second is at
192 and 163 MHz (+14 and -15 MHz) at reltol 3e-4, where the image is rejected about
10 dB less and the figure stays clear of the floor, and the own row model_ir_edge is
the difference there. One run takes about 510 s of CPU time at tt, of which 220 s
are the chain run at reltol 1e-4 and 160 s the edge run. Its figures at the three
corners are below (tt from the CI run at edc461b, ss_cold and ff_hot from
`make model_band` at b8b7327).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| image rejection at 188 / 169 MHz, model (dB) | 72.1 | 65.5 | 68.8 |
| the same, the bench's chain run at reltol 1e-4 (dB) | 73.0 | 65.5 | 70.7 |
| difference (dB) | 0.84 | 0.06 | 1.89 |
| image rejection at 192 / 163 MHz, model (dB) | 64.4 | 76.4 | 64.5 |
| the same, transistors at reltol 3e-4 (dB) | 65.1 | 80.7 | 64.5 |
| difference (dB) | 0.72 | 4.31 | 0.02 |
| least image rejection, 5 to 15 MHz, model (dB) | 64.0 | 61.7 | 60.2 |
| conversion gain at 10 MHz, model (dB) | 9.87 | 8.28 | 11.23 |
| LO quadrature error at the switch gates (degrees) | 1.003 | 1.004 | 1.003 |

Only tt is judged. At ss_cold the chain's run at 192 and 163 MHz reads 80.7 dB, on
the numerical floor of its reltol of 3e-4, so the 4.3 dB there says little; at the
bench's pair, at reltol 1e-4, model and chain agree within 0.06 dB at that corner.
At ff_hot the model reads the bench's pair 1.9 dB under the chain and the band-edge
pair within 0.02 dB.

The planted fault ppf_if2_cap_decade enters the capacitor of IF2 stage 3 a decade
low, and chain_tone read 44.4 dB at tt with it in the CI run. Before the model was
rebuilt, a patched copy of commit 019817a read 45.0 dB in the model against the
chain's 44.3 dB at the bench's pair, and the model's least rejection over the band
fell from 64.5 to 45.4 dB; that comparison was not repeated on the present model.

`make model_noise` adds the noise that the static estimate cannot see: with the LO
running, the IF1 side's own 10 MHz noise (3.75 nV/rtHz of the 14.24 at tt, with the
IF1 pair's flicker noise) leaves the band, and its noise near 178 MHz and the odd
LO harmonics folds in instead. On the chain before the if2_pre resize (commit
3328413) the model's total was 14.1, 14.7 and 13.8 nV/rtHz at the three corners,
0.1 to 0.16 below the static estimate (doc/records.rst section 8). That record was
not rerun on the present chain.

## 3 Layout

mixer_core is drawn by one Magic script, layout/mixer_core.tcl, from the PDK's
device generators. The switches sit in one row of 32 half devices in a mirrored
order with a dummy at each end, the 48 resistor units in two interdigitated rows
with dummy ends, and the MIM units in common-centroid arrays. The picture below is
generated from the GDS by `make picture`. doc/notes/mixer_core_layout.rst gives the
floorplan, the matching and the sign-off results.

![mixer_core layout](doc/mixer_core_layout.png)

`signoff run signoff/mixer_core.toml` checks the drawn core alone (DRC, LVS, the
gain spread of its four outputs, and core_sequence, the image in the passing
sequence at its outputs when a pure sequence is fed through the IF1 filter, at
most -70 dBc, all at the three corners). Two layout slips are planted there: a
switch gate on the wrong LO phase, which LVS catches, and every bus track in one
fixed order, which core_sequence catches. The chain's
configuration simulates its extracted netlist, capacitance only, in every chain
bench. The core's schematic carried no wire-load estimates of its own, so none
were removed. The route estimates between it and its neighbours stay in the top
cell.

## 4 Set-up

The project needs these tools, which the `chip` machine image provides: ngspice,
xschem, Magic, KLayout, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`),
Python 3 with numpy, pytest and matplotlib (installed by the Makefile when
missing), and `signoff`, the sign-off command. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

```
make          # netlists from xschem, the layout and its extraction, then one chain_tone at tt
make test     # pytest of the measurement code, then signoff run on each configuration
```

`make` (the target `main`) builds the netlists, the layout and its extraction in
about 20 s, then runs one nominal chain_tone at tt (no mismatch seeds, one ngspice
thread) and ends with one line that names the corner, the netlists (the extracted
mixer core and the other blocks as schematics) and the bench's figures, for
example `chain_tone at tt, nominal, extracted mixer_core (capacitance only), other
blocks as schematics: ir_db=73.199, gain_db=9.9431, ...`. The chain run takes about
180 s of CPU time (225 s of wall time on a loaded host at b8b7327); `CORNER=ss_cold`
picks another corner. It exits non-zero when the run fails or misses a row.

`make test` ends by printing `signoff/pending`. CI runs `.ci/run`, which installs
what is missing and calls `make test`. One chain_tone run (3 us of transient, one
ngspice thread) takes about 135 to 180 s of CPU time at tt on the extracted core,
and one run of the model bench about 510 s. The CI run at edc461b took 32 min of
wall time and 92 min of CPU time on 8 cores, while the 100-seed record ran six more
simulations beside it the whole time. The run at 4be3a13 on a clean clone, with
nothing beside it, took 22 min of wall time and 101 min of CPU time and printed the
same figures.

## 5 Files

The repository is laid out as follows.

| path | contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | hand-written levels: ppf_if1, ppf_if2 and the top cell wurquadmix |
| `layout/` | the Magic script of mixer_core and the script of its picture |
| `benches/` | ngspice testbenches, their shared fixture, and the corners and benches of the records |
| `model/` | measurement code (`measure.py`), bench post-processing (`post.py`), record tables (`records.py`), the finger merge of the extracted core (`fingers.py`), the spur table (`spurs.py`), the system model (`system.py`), its block runs (`blocks.py`), the mixer core with the LO running (`commutation.py`) and command bench (`bench.py`), the perturbed copies of the model's records (`perturb.py`), the image leak by mismatch class (`classes.py`), the folded noise of the model (`noise.py`, `noise_bench.py`) the datasheet plots (`plots.py`) and the command-line ends they share (`cli.py`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their input cases, and the planted faults |
| `doc/` | design review, records, design notes, layout picture |

Netlists, the layout and the records are written into `build/` by make and are
never committed.
