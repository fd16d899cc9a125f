# 5 GHz receive LNA on IHP SG13G2

This is the receive low-noise amplifier of a camera SoC that streams video over 5 GHz Wi-Fi, delivered as
hard IP on IHP SG13G2 for 5.15 to 5.85 GHz. It has a high-gain range for weak signals, an npn13G2 cascode
with an sg13_hv common-gate device and a tapped LC tank, and a low-gain bypass for strong ones, a switched
rppd attenuator. A small controller turns the asynchronous EN and GAIN_SEL pins into the analog controls.
Q1 is sized by the optimum-current-density method: 32 emitters at 4 mA with 0.15 pF across base and
emitter put the optimum noise resistance of the stage near 50 ohm (doc/sizing.rst).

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

Every figure below comes from the schematic (no layout is drawn yet), from `signoff run signoff/lna.toml`
as CI runs it: the typical column is the tt corner, the worst column the worst of tt, ss_cold, ss_hot,
ff_cold and ff_hot, and the mismatch rows 30 fixed-seed samples at tt.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| S21, high gain, 5.15 to 5.85 GHz | at least 11 dB | 14.9 dB | 11.4 dB (ss_hot) | met |
| S21, low gain | -6 to 0 dB | -3.2 dB | -3.7 dB (ss_hot) | met |
| S11, high gain | at most -8 dB | -13.6 dB | -12.5 dB (ss_hot) | met |
| S11, low gain | at most -8 dB | -12.8 dB | -12.3 dB (ss_hot) | met |
| Rollett K / \|delta\|, high gain, 0.1 to 20 GHz | K > 1, \|delta\| < 1 | 7.06 / 0.94 | 5.40 (ff_cold) / 0.94 (ss_cold) | met |
| Rollett K / \|delta\|, low gain | K > 1, \|delta\| < 1 | 1.19 / 0.61 | 1.17 (ff_cold) / 0.62 (ss_cold) | met |
| NF, high gain | at most 3.8 dB | 1.74 dB | 2.53 dB (ss_hot) | met |
| NF at typical (stretch) | at most 3.0 dB | 1.74 dB | | met |
| S21, high gain, bias-mirror mismatch | at least 11 dB | | 14.5 dB | met |
| NF, high gain, bias-mirror mismatch | at most 3.8 dB | | 1.77 dB | met |
| Q1 VCE, DC, 2.75 V, -22 dBm at 5.5 GHz | at most 1.5 V | 0.78 V | 0.85 V (ff_cold) | met |
| Q1 VCE, peak, same conditions | at most 1.5 V | 0.93 V | 1.02 V (ff_cold) | met |
| Power, high gain, every supply and IREF | at most 22 mW | 12.4 mW | | met |
| Modes under lna_ctrl (high gain, low gain, off) | 3 of 3 | 3 | 3 at every corner | met |
| Input P1dB, high gain and low gain, on the model | -22 dBm, -8 dBm | | | not built |
| Model against transistors, S21 at 5.5 GHz | at most 0.5 dB | | | not built |
| IIP3, high gain, on the model (stretch) | at least -10 dBm | | | not built |
| Logic bench, reset test, flow slack and routing | | | | not built |

The gain compression at -22 dBm, from vce_hg on transistors, is 0.04 dB at tt and at most 0.07 dB
(ss_cold). Q1 collector current is 3.94 mA at tt (power bench). The modes bench at tt gives 15.6 dB in high
gain, -3.2 dB in low gain and -55 dB in off at 5.5 GHz, with the tap at 0 V before S_hg first closes.
What is not met or not built is listed in `signoff/pending`, which CI prints.

![S-parameters and noise figure at tt](doc/curves.png)

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| RFIN | input | 50 ohm, 0 V DC | from the antenna switch |
| RFOUT | output | 50 ohm, 0 V DC | to the mixer |
| VDD | supply | 2.25 to 2.75 V | tank, cascode, bias; up to 0.5 nH of supply route is allowed |
| VDD_LV | supply | 1.08 to 1.32 V | logic and switch drivers |
| VSS | ground | | |
| IREF | input | 0.5 mA (I_C / 8), sourced into the pin | reference current from the SoC |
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

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. Python packages (numpy, scipy, scikit-rf,
matplotlib, pytest) are installed from PyPI into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | sets up `.venv`, compiles lna_ctrl for d_cosim and runs every bench once at tt, printing its figures |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make curves` | `make`, then doc/curves.png from those runs |
| `make sizing` | the Q1 sizing study of doc/sizing.rst (not in CI, about 80 s on 4 workers) |
| `make review-cases` | the supply and tank cases R1 and R2 of doc/design_review.rst (not in CI) |

`signoff` is the project's sign-off tool. It runs the benches of `signoff/lna.toml` at the five corners and
with mismatch, and holds each figure to the locked limits in `signoff/lna.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. The project ends SIGNOFF OPEN today, because the rows and parts in
`signoff/pending` are not built yet.

CI (`.ci/run`) runs `make venv` and `make test` on a clean clone with an empty HOME. On a clean clone of
this state it took 97 s of wall time on 8 cores (6.8 CPU minutes), ending SIGNOFF OPEN.

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lna_amp, lna_bias, lna_atten, lna_core (the drawn unit), coil, lna |
| rtl/lna_ctrl.sv | mode controller |
| benches/ | ngspice decks sparam_hg, sparam_lg, noise_hg, vce_hg, power and modes, their post scripts, and the supplies they share |
| measure/ | S-parameter, noise, tone and compression measurements |
| sizing/ | the Q1 sizing study |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | sizing record, design review, design notes and plots |
| tests/ | pytest tests, with their inputs in tests/cases/ |
