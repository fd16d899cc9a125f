# 5 GHz receive LNA on IHP SG13G2

This is the receive low-noise amplifier of a camera SoC that streams video over 5 GHz Wi-Fi, delivered as
hard IP on IHP SG13G2 for 5.15 to 5.85 GHz. It has a high-gain range for weak signals, an npn13G2 cascode
with two stacked sg13_hv common-gate devices and a tapped LC tank, and a low-gain bypass for strong ones, a
switched rppd attenuator. A small controller turns the asynchronous EN, GAIN_SEL and PD pins into the analog
controls. PD powers the IP down to leakage, with CLK stopped at its input, and a fixed count of clocks after
PD falls READY reports the selected range settled. Q1 is sized by the optimum-current-density method: 32
emitters at 4 mA with 0.15 pF across base and emitter put the optimum noise resistance of the stage near
50 ohm (doc/sizing.rst). The core (lna_core) is drawn with the kit's PCells, and every row below is held on
its extracted netlist. The gain-step calibration of the specification (lna_cal) is not built yet.

```
 RFIN --+-- S_in -- Cin --+--[Lb]-- Q1 base  (Cbe and a reverse clamp to the emitter)  Q1 emitter --[Le]-- VSS
        |                 Rb from the bias
        |                   Q1 collector -- M2 (gate Vcas) -- M3 (gate VDD) --+--[Lt]-- VDD (decoupled in the core)
        |                                                                     two diodes to VDD clamp the swing
        |                                                                     C1
        |                                                                     +-- tap (C2 to VSS) -- S_hg --+-- RFOUT
        +-- S1 -- rppd pi pad with one MIM (S3, S4 to VSS) -- S2 --------------------------------------------+
 IREF -- S_ref -- lna_bias: replica HBT mirror (Rb to the Cin side of Lb), Vcas mirror with its header,
                  HBT and hv NMOS diode stack -> Vcas; VDD-domain enables, off until VDD_LV passes its trip point
 EN, GAIN_SEL, PD, CLK, RST_N -- lna_ctrl (CLK stopped by PD at its input) -- CORE_ON, BYP_ON -> switch drivers
```

## Results

The extracted figures come from `signoff run signoff/lna.toml` as CI runs it ({CI_RUN}), on the drawn
lna_core, extracted with its wiring capacitance and placed in lna with its coils. Each cell gives the typical
(tt) figure and then the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot with its corner. The mismatch rows
are 30 fixed-seed samples of the bias mirror at tt. The schematic was not rerun at the five corners for this
design; schematic figures in doc/ name their own runs.

| Row | Limit | Extracted | Status |
|---|---|---|---|
| S21, high gain, 5.15 to 5.85 GHz | at least 11 dB | {s21_hg} | {s21_hg:status} |
| S21, high gain, lna_core.toml (s21_hg_drawn) | at least 11 dB | {core:s21_hg_drawn} | {core:s21_hg_drawn:status} |
| S21, low gain | -6 to 0 dB | {s21_lg} | {s21_lg:status} |
| S11, high gain | at most -8 dB | {s11_hg} | {s11_hg:status} |
| S11, low gain | at most -8 dB | {s11_lg} | {s11_lg:status} |
| Rollett K / \|delta\|, high gain, 0.1 to 20 GHz | K > 1, \|delta\| < 1 | {k_hg} / {delta_hg} | {k_hg:status} |
| Rollett K / \|delta\|, low gain | K > 1, \|delta\| < 1 | {k_lg} / {delta_lg} | {k_lg:status} |
| NF, high gain | at most 3.8 dB | {nf_hg} | {nf_hg:status} |
| NF at typical (stretch) | at most 3.0 dB | {nf_hg_typical} | {nf_hg_typical:status} |
| S21, high gain, bias-mirror mismatch | at least 11 dB | {s21_hg_mismatch} | {s21_hg_mismatch:status} |
| NF, high gain, bias-mirror mismatch | at most 3.8 dB | {nf_hg_mismatch} | {nf_hg_mismatch:status} |
| Q1 VCE, DC, 2.75 V, -22 dBm at 5.5 GHz | at most 1.5 V | {vce_dc} | {vce_dc:status} |
| Q1 VCE, peak, same conditions | at most 1.5 V | {vce_peak} | {vce_peak:status} |
| Power, high gain, every supply and IREF | at most 22 mW | {power} | {power:status} |
| Modes under lna_ctrl (high gain, low gain, off) | 3 of 3 | {function} | {function:status} |
| Power-down current, VDD, VDD_LV and IREF, CLK running, PD high or VDD_LV absent | at most 1 uA | {pd_current} | {pd_current:status} |
| Gain at READY after PD falls, against settled | within 0.2 dB | {wake_gain} | {wake_gain:status} |
| PD falling to READY, high gain | at most 500 ns | {wake_time} | {wake_time:status} |
| Supply ramps and power-down: sg13_lv, any two terminals (project) | at most 1.5 V | {ramp_lv_voltage} | {ramp_lv_voltage:status} |
| Same: sg13_hv (project) | at most 3.63 V | {ramp_hv_voltage} | {ramp_hv_voltage:status} |
| Same: npn13G2 VCE (project) | at most 1.5 V | {ramp_vce} | {ramp_vce:status} |
| Same: npn13G2 reverse VBE (project) | at most 1.0 V | {ramp_vbe_reverse} | {ramp_vbe_reverse:status} |
| Same: npn13G2 VCB (project) | at most 3.8 V | {ramp_vcb} | {ramp_vcb:status} |
| +5 dBm at RFIN, binding modes and corners: sg13_lv (project) | at most 1.5 V | {overdrive_lv_voltage} | {overdrive_lv_voltage:status} |
| Same: sg13_hv (project) | at most 3.63 V | {overdrive_hv_voltage} | {overdrive_hv_voltage:status} |
| Same: npn13G2 VCE (project) | at most 1.5 V | {overdrive_vce} | {overdrive_vce:status} |
| Same: npn13G2 reverse VBE (project) | at most 1.0 V | {overdrive_vbe_reverse} | {overdrive_vbe_reverse:status} |
| Same: npn13G2 VCB (project) | at most 3.8 V | {overdrive_vcb} | {overdrive_vcb:status} |
| Input P1dB at 5.5 GHz, high gain, on the model | at least -22 dBm | {p1db_hg} | {p1db_hg:status} |
| Input P1dB at 5.5 GHz, low gain, on the model | at least -8 dBm | {p1db_lg} | {p1db_lg:status} |
| Model against transistors, S21 at 5.5 GHz, larger of both ranges | at most 0.5 dB | {model_s21} | {model_s21:status} |
| IIP3 at 5.5 GHz, high gain, on the model (stretch) | at least -10 dBm | {iip3_hg} | {iip3_hg:status} |
| Gain-step error, calibration | at most 0.3 dB | not built yet | pending |
| Detector decisions wrong at 0.05 dB either side of a null | 0 | not built yet | pending |
| Logic bench of lna_ctrl, failures (RTL, Icarus) | 0 | {logic_bench} | {logic_bench:status} |
| Reset test of lna_ctrl, unknown outputs (RTL, Icarus) | 0 | {logic_reset} | {logic_reset:status} |
| lna_ctrl routed by the stock OpenROAD flow: setup slack, hold slack, slow and fast with 5% derate | at least 0 ns | {flow_setup}, {flow_hold} | {flow_hold:status} |
| lna_ctrl routed: detailed-routing violations | 0 | {flow_routing} | {flow_routing:status} |

The rows marked project are the project's own: the specification gives the device limits and asks for every
device inside them in every state, and these rows hold that in CI. The overdrive rows run in CI only in the
modes and at the corners that bind them in the table of `make overdrive` below (high and low gain at ff_cold,
high gain at ss_hot), since each mode costs about 11 CPU minutes on the extracted core. The overdrive rows of
sg13_lv and sg13_hv are not met and stand in `signoff/pending` with their figures; doc/design_notes.rst gives
the three attempts and the analysis.

{OVERDRIVE_TABLE}

The bias enable and S_ref's control trip as VDD_LV rises (enable_trip, `signoff sim signoff/lna.toml
enable_trip` at each corner, extracted): the enable at 0.872 V at tt and 0.81 (ff_hot) to 0.93 V (ss_cold) over the corners, S_ref's
control at 0.818 V at tt and 0.74 (ff_hot) to 0.89 V (ss_cold), all under VDD_LV's 1.08 V minimum.

Gain compression and input P1dB at 5.5 GHz below are read over 70 to 80 ns after the tone starts, on
transistors of the extracted core of commit 06bc570, the signed-off core before the power-down work: `make
compression` and `make sweeps` were not rerun for this design. vce_hg gives the compression at -22 dBm of this
design in CI, and the model rows above give its P1dB and IIP3 at every corner.

| Corner | Compression at -22 dBm, vce_hg, 2.75 V | Gain, make compression | Compression at -22 dBm, make compression | Input P1dB, make compression |
|---|---|---|---|---|
| tt | 0.08 dB | 17.73 dB | 0.08 dB | -10.8 dBm |
| ss_cold | 0.08 dB | 18.39 dB | 0.09 dB | -13.2 dBm |
| ss_hot | 0.12 dB | 15.62 dB | 0.13 dB | -12.7 dBm |
| ff_cold | 0.04 dB | 19.25 dB | 0.04 dB | -9.9 dBm |
| ff_hot | 0.03 dB | 16.57 dB | 0.03 dB | -9.3 dBm |

The specification's P1dB rows are held on the Verilog-A model (model/lna.va, doc/model.rst), fitted at each
corner by the model bench from runs of the whole lna in each range: S-parameters, .noise, and a two-tone
transient read after the base bias settles. The model rows above come from that model, fitted on the
extracted netlist. `make sweeps` (not in CI) gives the model over the band at every corner, with the
transistors' P1dB at tt beside it; it was last run on the core of run 88a0609, before the power-down work,
and the table below is that run's. There the model's high-gain P1dB lay within 0.2 dB of the transistors' at
tt, while in low gain it lay 4.8 dB above, since the attenuator's switches compress more abruptly than a cubic
fitted to their third-order products (doc/model.rst).

| Range | Model P1dB, 5.15 to 5.85 GHz, five corners | Model IIP3, same | Transistor P1dB at tt, 5.5 GHz |
|---|---|---|---|
| high gain | -12.56 to -7.73 dBm | -3.07 to 1.87 dBm | -10.84 dBm |
| low gain | 10.60 to 18.41 dBm | 20.25 to 28.10 dBm | 10.91 dBm |

The model columns come from `sizing/sweeps.py --reuse-fits --reuse-transistors` after the model bench's fits
at the five corners; its transistor points were kept from the first whole `make sweeps` of the same day, whose
transistor decks have not changed since.

The logic rows run lna_ctrl's RTL in Icarus (benches/logic) and its routed layout from the stock OpenROAD
flow (flow/), where no process corner of the analog rows bears.

The power bench gives 10.59 mW at tt with Q1 at 3.93 mA, and the modes bench 17.06 dB in high gain, -3.26 dB
in low gain and -54.3 dB in off at 5.5 GHz, with READY high in each window and the tap at 0 V before S_hg
first closes (`signoff sim` at tt, extracted, the tree of {CI_RUN}). `signoff run signoff/lna_core.toml` passes
DRC with zero errors and LVS, and the drawn core is 107,016 um2 (lna_core.area_um2 from its LVS, a 273 x 392 um
box). What is not met or not built is listed in `signoff/pending`, which CI prints.

![S-parameters and noise figure at tt](doc/curves.png)

![Drawn lna_core](doc/layout.png)

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| RFIN | input | 50 ohm, 0 V DC | from the antenna switch; see the absolute maximum ratings for +5 dBm |
| RFOUT | output | 50 ohm, 0 V DC | to the mixer |
| VDD | supply | 2.25 to 2.75 V | tank, cascode, bias and its enables; up to 0.5 nH of supply route is allowed |
| VDD_LV | supply | 1.08 to 1.32 V | logic and switch drivers; the bias stays off until VDD_LV passes its trip point (0.81 to 0.93 V over the corners) |
| VSS | ground | | |
| IREF | input | 0.25 mA (I_C / 16) sourced into the pin, which sits near one VBE (0.74 to 0.89 V) while the IP takes it; within 5% from PD falling on | reference current from the SoC; S_ref opens while PD is high or VDD_LV is absent, the pin may then rise to VDD and the SoC may switch the current off |
| EN | input | VDD_LV CMOS, asynchronous | enable |
| GAIN_SEL | input | VDD_LV CMOS, asynchronous | 1 selects high gain |
| PD | input | VDD_LV CMOS, asynchronous | 1 powers the IP down, stops CLK at the IP's input and holds the controller in reset; wins over every other pin |
| CLK | input | VDD_LV CMOS, 40 MHz | reference clock; may run or stop while PD is high |
| RST_N | input | VDD_LV CMOS | reset, asserted low asynchronously |
| READY | output | VDD_LV CMOS | the accepted mode has settled; falls within 5 CLK edges of a pin write; low while PD is high |

| PD | EN | GAIN_SEL | Mode | CORE_ON | BYP_ON | Q1, M2, M3 and bias | S_in, S_hg | S1, S2 | S3, S4 | IREF |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 (or VDD_LV absent) | x | x | power-down | 0 | 0 | off | open | open | closed while VDD_LV is present | S_ref open |
| 0 | 0 | x | off | 0 | 0 | off | open | open | closed | shunted to VSS |
| 0 | 1 | 1 | high gain | 1 | 0 | on | closed | open | closed | replica |
| 0 | 1 | 0 | low gain | 0 | 1 | off | open | closed | open | shunted to VSS |

READY refers to the mode that the controller has accepted, not to the pins. After a write to EN or
GAIN_SEL, READY falls within 5 rising CLK edges (4 when both pins meet setup at the first edge), and must be
ignored for those 5 clocks. It rises 8 clocks after the new control, in every mode. Reset holds the off
mode with READY low.

PD acts at once: it opens every series switch, turns the bias and its enables off, opens S_ref, stops CLK at
the IP's input and holds every flop in reset. When PD falls, S_ref closes at once, so IREF lands in the
off-mode shunt; the controller waits 4 clocks for the bias to settle from 0 V, then accepts the pins as after
reset. READY rises on the 16th rising CLK edge after PD falls when the pins ask for high or low gain (the 14th
in off), 375 to 400 ns at 40 MHz whatever the corner; after a release of RST_N with PD low it rises on the 13th
(10th in off). Whichever of PD and RST_N is released last sets the count.

The coils Lb (1.6 nH), Le (0.16 nH) and Lt (2.1 nH) lie outside lna_core and join it at the ports base_in,
base, emit and tank of cells/lna.sp. Le should land on the middle of the emitter strap, where the emit
label sits, so that no Q1 unit has more than half the strap in series with it.

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, KLayout with the
kit's PCells, the IHP SG13G2 PDK under `$PDK_ROOT` (with its standard-cell SPICE and Verilog), the stock
OpenROAD flow, Python 3.11 and the sign-off command `signoff`. Python packages (numpy, scipy, scikit-rf,
matplotlib, pytest) are installed from PyPI into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | sets up `.venv`, compiles lna_ctrl for d_cosim, draws lna_core and runs the benches sparam_hg, sparam_lg, noise_hg, vce_hg, power and modes once at tt on the extracted core, printing their figures |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | build/gds/lna_core.gds from layout/lna_core.py |
| `make layout-png` | doc/layout.png from that layout |
| `make curves` | `make`, then doc/curves.png from those runs |
| `make netlist` | lna_ctrl synthesised by Yosys onto the kit's standard cells, as the SPICE subcircuit that power_down runs |
| `make overdrive` | +5 dBm at RFIN in every mode at every corner on the extracted core, tabled in build/overdrive (not in CI, about 65 minutes on 5 workers) |
| `make noise-contributions` | each device's share of the high-gain noise figure at tt, schematic and extracted (doc/noise.rst) |
| `make compression` | settled compression and P1dB at every corner on the extracted core (not in CI, 51 minutes on 4 workers) |
| `make sizing` | the Q1 sizing study of doc/sizing.rst, on the schematic (not in CI, 27 minutes on 4 workers) |
| `make review-cases` | the supply and tank cases R1 and R2 of doc/design_review.rst (not in CI) |
| `make model` | build/model/lna.osdi from model/lna.va with OpenVAF (the model bench also builds it when missing) |
| `make logic` | the self-checking bench and the reset test of lna_ctrl in Icarus (benches/logic) |
| `make flow` | lna_ctrl through the kit's stock OpenROAD flow in build/flow (about 3 minutes) |
| `make sweeps` | the model bench at the five corners, then model compression and IIP3 at 5.15, 5.5 and 5.85 GHz and transistor P1dB at tt (not in CI) |
| `make crossed` | the short benches at the crossed corners of doc/corners.rst (not in CI) |
| `make datasheet` | doc/datasheet.rst and its curves from a whole `signoff run` and `make sweeps` |

`signoff` is the project's sign-off tool. It runs the benches of `signoff/lna.toml` at the five corners and
with mismatch, and holds each figure to the locked limits in `signoff/lna.limits.toml` and to the project's
own rows in `signoff/lna.toml`. `signoff/lna_core.toml` checks the drawn core alone: DRC with the kit's deck,
LVS, extraction, and the locked row s21_hg_drawn. Only a last line of SIGNOFF PASS is signed off.
{SIGNOFF_STATE}

The planted faults in `tests/faults/` are each run by `signoff run`: the emitter coil at ten times its value
(row s11_hg), M3's gate tied to the high-gain enable in the schematic and the layout (row iip3_hg, which fails
at every corner because the model bench declines to fit, doc/design_notes.rst), READY kept high through a
change of mode (row logic_bench), a missing emitter via in the layout script (LVS of lna_core), S_ref's gate
tied to VDD in the schematic and the layout (row pd_current), and the clock gate dropped from lna_ctrl (row
pd_current). The earlier circuit fault on the model, the tank coil on VDD_LV, is no longer caught by row
p1db_hg since M3 was stacked on M2; it stays in and is listed as a miss in `signoff/pending`.

{CI_TIME}

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lna_amp, lna_bias, lna_atten, lna_core (the drawn unit), coil, lna |
| layout/ | the klayout.db script of lna_core (lna_core.py) and its three regions: amp, bypass, supply |
| rtl/lna_ctrl.sv | mode controller with the PD clock stop, the wake count and the reset and pin synchronisers |
| model/lna.va | Verilog-A model of both gain ranges (doc/model.rst) |
| flow/ | OpenROAD flow of lna_ctrl: config.mk, SDC, the run script and the figures it reports; the Yosys script and wrapper that write lna_ctrl on the kit's standard cells for power_down |
| benches/ | ngspice decks sparam_hg, sparam_lg, noise_hg, noise_lg, two_tone_hg, two_tone_lg, vce_hg, power, modes, wake, enable_trip, power_down (two decks) and overdrive, their post and command scripts, the supplies, route and SoC reference source they share, the model bench (model.py) and the logic bench (logic/) |
| measure/ | S-parameter, noise, tone, compression and device-voltage measurements, and the model's fit and runs |
| sizing/ | the Q1 sizing study, the compression and model sweeps, the crossed corners and the noise contributions |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its generator, sizing record, model, corners, noise, design review, design notes and plots |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
