# 5 GHz receive LNA on IHP SG13G2

This is the receive low-noise amplifier of a camera SoC that streams video over 5 GHz Wi-Fi, delivered as
hard IP on IHP SG13G2 for 5.15 to 5.85 GHz. It has a high-gain range for weak signals, an npn13G2 cascode
with an sg13_hv common-gate device and a tapped LC tank, and a low-gain bypass for strong ones, a switched
rppd attenuator. A small controller turns the asynchronous EN and GAIN_SEL pins into the analog controls.
Q1 is sized by the optimum-current-density method: 32 emitters at 4 mA with 0.15 pF across base and
emitter put the optimum noise resistance of the stage near 50 ohm (doc/sizing.rst). The core (lna_core) is
drawn with the kit's PCells, and every row below is held on its extracted netlist.

```
 RFIN --+-- S_in -- Cin --+--[Lb]-- Q1 base   (Cbe to emitter)   Q1 emitter --[Le]-- VSS
        |                 Rb from the bias
        |                   Q1 collector -- M2 (gate Vcas) -- drain --+--[Lt]-- VDD (decoupled in the core)
        |                                                             C1
        |                                                             +-- tap (C2 to VSS) -- S_hg --+-- RFOUT
        +-- S1 -- rppd pi pad with one MIM (S3, S4 to VSS) -- S2 ------------------------------------+
 IREF -- lna_bias: replica HBT mirror (Rb to the Cin side of Lb), HBT and hv NMOS diode stack -> Vcas
 EN, GAIN_SEL, CLK, RST_N -- lna_ctrl -- CORE_ON, BYP_ON -> switch drivers
```

## Results

The extracted column comes from `signoff run signoff/lna.toml` as CI runs it, on the drawn lna_core,
extracted with its wiring capacitance and placed in lna with its coils. The schematic column comes from
`signoff sim signoff/lna.toml BENCH --schematic` on the same cells, without wire loads. Each cell gives the
typical (tt) figure and then the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot with its corner. The
mismatch rows are 30 fixed-seed samples of the bias mirror at tt.

| Row | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| S21, high gain, 5.15 to 5.85 GHz | at least 11 dB | 15.84 dB, 13.57 dB (ss_hot) | 16.39 dB, 14.80 dB (ff_hot) | met |
| S21, high gain, lna_core.toml (s21_hg_drawn) | at least 11 dB | | 16.39 dB, 14.80 dB (ff_hot) | met |
| S21, low gain | -6 to 0 dB | -3.28 dB, -3.74 dB (ss_hot) | -3.30 dB, -3.74 dB (ss_hot) | met |
| S11, high gain | at most -8 dB | -12.2 dB, -11.4 dB (ss_hot) | -16.7 dB, -13.9 dB (ff_hot) | met |
| S11, low gain | at most -8 dB | -14.9 dB, -14.7 dB (ss_hot) | -10.5 dB, -10.3 dB (ss_hot) | met |
| Rollett K / \|delta\|, high gain, 0.1 to 20 GHz | K > 1, \|delta\| < 1 | 5.04 / 0.928, 3.89 (ff_cold) / 0.931 (ss_cold) | 7.37 / 0.930, 5.68 (ff_cold) / 0.933 (ss_cold) | met |
| Rollett K / \|delta\|, low gain | K > 1, \|delta\| < 1 | 1.19 / 0.611, 1.18 (ff_cold) / 0.622 (ss_cold) | 1.19 / 0.612, 1.17 (ff_cold) / 0.623 (ss_cold) | met |
| NF, high gain | at most 3.8 dB | 2.11 dB, 2.93 dB (ss_hot) | 1.72 dB, 2.44 dB (ss_hot) | met |
| NF at typical (stretch) | at most 3.0 dB | 2.11 dB | 1.72 dB | met |
| S21, high gain, bias-mirror mismatch | at least 11 dB | 15.40 dB | 15.84 dB | met |
| NF, high gain, bias-mirror mismatch | at most 3.8 dB | 2.14 dB | 1.76 dB | met |
| Q1 VCE, DC, 2.75 V, -22 dBm at 5.5 GHz | at most 1.5 V | 0.79 V, 0.86 V (ss_cold) | 0.79 V, 0.86 V (ss_cold) | met |
| Q1 VCE, peak, same conditions | at most 1.5 V | 0.95 V, 1.03 V (ff_cold) | 0.92 V, 0.99 V (ff_cold) | met |
| Power, high gain, every supply and IREF | at most 22 mW | 10.56 mW | 10.56 mW | met |
| Modes under lna_ctrl (high gain, low gain, off) | 3 of 3 | 3 at every corner | 3 at every corner | met |
| Input P1dB, high gain and low gain, on the model | -22 dBm, -8 dBm | | | not built |
| Model against transistors, S21 at 5.5 GHz | at most 0.5 dB | | | not built |
| IIP3, high gain, on the model (stretch) | at least -10 dBm | | | not built |
| Logic bench, reset test, flow slack and routing | | | | not built |

Gain compression and input P1dB at 5.5 GHz are read over 70 to 80 ns after the tone starts, five time
constants of the base bias at the slowest corner, on transistors of the extracted core. vce_hg gives the
compression at -22 dBm in the CI run above, at 2.75 V. `make compression` (not in CI) gives the gain, the
compression and the input P1dB at each corner's own supply.

| Corner | Compression at -22 dBm, vce_hg, 2.75 V | Gain, make compression | Compression at -22 dBm, make compression | Input P1dB, make compression |
|---|---|---|---|---|
| tt | 0.08 dB | 17.73 dB | 0.08 dB | -10.8 dBm |
| ss_cold | 0.08 dB | 18.39 dB | 0.09 dB | -13.2 dBm |
| ss_hot | 0.12 dB | 15.62 dB | 0.13 dB | -12.7 dBm |
| ff_cold | 0.04 dB | 19.25 dB | 0.04 dB | -9.9 dBm |
| ff_hot | 0.03 dB | 16.57 dB | 0.03 dB | -9.3 dBm |

The specification's P1dB rows are held on the Verilog-A model, which is not built yet. On transistors the
settled P1dB lies 8.8 dB or more above the high-gain limit of -22 dBm.

The power bench gives 10.56 mW at tt with Q1 at 3.94 mA (extracted). The modes bench at tt gives 17.8 dB in
high gain, -3.3 dB in low gain and -54 dB in off at 5.5 GHz (extracted), with READY high in each window
and the tap at 0 V before S_hg first closes. `signoff run signoff/lna_core.toml` passes DRC with zero
errors and LVS, and the drawn core is 107,020 um2 (lna_core.area_um2 from its LVS, a 273 x 392 um box). What is not met or not built
is listed in `signoff/pending`, which CI prints.

![S-parameters and noise figure at tt](doc/curves.png)

![Drawn lna_core](doc/layout.png)

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| RFIN | input | 50 ohm, 0 V DC | from the antenna switch |
| RFOUT | output | 50 ohm, 0 V DC | to the mixer |
| VDD | supply | 2.25 to 2.75 V | tank, cascode, bias; up to 0.5 nH of supply route is allowed |
| VDD_LV | supply | 1.08 to 1.32 V | logic and switch drivers |
| VSS | ground | | |
| IREF | input | 0.25 mA (I_C / 16), sourced into the pin, which sits near one VBE (0.74 to 0.89 V) | reference current from the SoC |
| EN | input | VDD_LV CMOS, asynchronous | enable |
| GAIN_SEL | input | VDD_LV CMOS, asynchronous | 1 selects high gain |
| CLK | input | VDD_LV CMOS, 40 MHz | reference clock |
| RST_N | input | VDD_LV CMOS | reset, asserted low asynchronously |
| READY | output | VDD_LV CMOS | the accepted mode has settled; falls within 5 CLK edges of a pin write |

| EN | GAIN_SEL | Mode | CORE_ON | BYP_ON | Q1, M2 | S_in, S_hg | S1, S2 | S3, S4 |
|---|---|---|---|---|---|---|---|---|
| 0 | x | off | 0 | 0 | off | open | open | closed |
| 1 | 1 | high gain | 1 | 0 | on | closed | open | closed |
| 1 | 0 | low gain | 0 | 1 | off | open | closed | open |

READY refers to the mode that the controller has accepted, not to the pins. After a write to EN or
GAIN_SEL, READY falls within 5 rising CLK edges (4 when both pins meet setup at the first edge), and must be
ignored for those 5 clocks. It rises 8 clocks after the new control, in every mode. Reset holds the off
mode with READY low.

The coils Lb (1.6 nH), Le (0.16 nH) and Lt (2.1 nH) lie outside lna_core and join it at the ports base_in,
base, emit and tank of cells/lna.sp. Le should land on the middle of the emitter strap, where the emit
label sits, so that no Q1 unit has more than half the strap in series with it.

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout with the kit's PCells, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. Python packages (numpy,
scipy, scikit-rf, matplotlib, pytest) are installed from PyPI into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | sets up `.venv`, compiles lna_ctrl for d_cosim, draws lna_core and runs every bench once at tt on the extracted core, printing its figures |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | build/gds/lna_core.gds from layout/lna_core.py |
| `make layout-png` | doc/layout.png from that layout |
| `make curves` | `make`, then doc/curves.png from those runs |
| `make compression` | settled compression and P1dB at every corner on the extracted core (not in CI, 51 minutes on 4 workers) |
| `make sizing` | the Q1 sizing study of doc/sizing.rst, on the schematic (not in CI, 27 minutes on 4 workers) |
| `make review-cases` | the supply and tank cases R1 and R2 of doc/design_review.rst (not in CI) |

`signoff` is the project's sign-off tool. It runs the benches of `signoff/lna.toml` at the five corners and
with mismatch, and holds each figure to the locked limits in `signoff/lna.limits.toml`. `signoff/lna_core.toml`
checks the drawn core alone: DRC with the kit's deck, LVS, extraction, and the locked row s21_hg_drawn.
Only a last line of SIGNOFF PASS is signed off. lna_core ends SIGNOFF PASS and lna ends SIGNOFF OPEN today,
because the rows and parts in `signoff/pending` are not built yet.

CI (`.ci/run`) runs `make venv` and `make test` on a clean clone with an empty HOME. On a clean clone of
this state it took 479 s of wall time on 8 cores (45 CPU minutes), ending SIGNOFF OPEN for lna and SIGNOFF
PASS for lna_core.

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lna_amp, lna_bias, lna_atten, lna_core (the drawn unit), coil, lna |
| layout/ | the klayout.db script of lna_core (lna_core.py) and its three regions: amp, bypass, supply |
| rtl/lna_ctrl.sv | mode controller |
| benches/ | ngspice decks sparam_hg, sparam_lg, noise_hg, vce_hg, power and modes, their post scripts, and the supplies they share |
| measure/ | S-parameter, noise, tone and compression measurements |
| sizing/ | the Q1 sizing study and the compression sweep |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | sizing record, design review, design notes and plots |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
