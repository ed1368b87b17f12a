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
| if1_amp | xschem/if1_amp.sch | ac-coupled cascode CS pair with 380 ohm loads, 2 mA NMOS followers |
| ppf_rc | xschem/ppf_rc.sch | one four-phase RC polyphase stage |
| ppf_if1 | spice/ppf_if1.spice | two 400 ohm stages, 200 and 170 MHz |
| lo_drv | xschem/lo_drv.sch | tapered CMOS inverter chain, one per LO phase |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | 16 switches, 8 isolation resistors of 500 ohm, IF2 stage 1 (500 ohm, 19.5 MHz) |
| if2_pre | xschem/if2_pre.sch | ac-coupled CS pair, W 200 / L 1 um, 0.8 mA tail, 100 ohm degeneration a side, 1.8 kohm loads |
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

RESULTS_TABLE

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

MISMATCH_TEXT

### 2.3 Records outside CI

Records that take too long for CI, or need corners and benches that the sign-off
run does not carry, are make targets. Their commands and results are kept in
doc/records.rst: the crossed corners, the LO restart and 100 mismatch seeds. The
headroom of the IF1 input devices and of the IF2 follower sinks is kept in
doc/notes/headroom.rst.

## 3 Layout

mixer_core is drawn by one Magic script, layout/mixer_core.tcl, from the PDK's
device generators. The switches sit in one row of 32 half devices in a mirrored
order with a dummy at each end, the 48 resistor units in two interdigitated rows
with dummy ends, and the MIM units in common-centroid arrays. The picture below is
generated from the GDS by `make picture`. doc/notes/mixer_core_layout.rst gives the
floorplan, the matching and the sign-off results.

![mixer_core layout](doc/mixer_core_layout.png)

`signoff run signoff/mixer_core.toml` checks the drawn core alone (DRC, LVS and the
gain spread of its four outputs at the three corners), and the chain's
configuration simulates its extracted netlist, capacitance only, in every chain
bench. The core's schematic carried no wire-load estimates of its own, so none
were removed. The route estimates between it and its neighbours stay in the top
cell.

## 4 Set-up

The project needs these tools, which the `chip` machine image provides: ngspice,
xschem, Magic, KLayout, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`),
Python 3 with numpy and pytest (installed by the Makefile when missing), and
`signoff`, the sign-off command. Only a `signoff run` whose last line is `SIGNOFF
PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

```
make          # netlists from xschem, the layout, then chain_tone at tt with its figures
make test     # pytest of the measurement code, then signoff run on each configuration
```

`make test` ends by printing `signoff/pending`. CI runs `.ci/run`, which installs
what is missing and calls `make test`. CPU_TEXT

## 5 Files

The repository is laid out as follows.

| path | contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | hand-written levels: ppf_if1, ppf_if2 and the top cell wurquadmix |
| `layout/` | the Magic script of mixer_core and the script of its picture |
| `benches/` | ngspice testbenches, their shared fixture, and the corners and benches of the records |
| `model/` | measurement code (`measure.py`), bench post-processing (`post.py`) and the record tables (`records.py`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their input cases, and the planted faults |
| `doc/` | design review, records, design notes, layout picture |

Netlists, the layout and the records are written into `build/` by make and are
never committed.
