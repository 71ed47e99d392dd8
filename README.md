# charter-lna

charter-lna is a wideband noise-cancelling low-noise amplifier for the sub-GHz radio of a SKY130 wireless microcontroller. It covers 300 to 960 MHz from a 50 ohm antenna port, drives the radio's passive quadrature mixer, and runs from 1.62 to 1.98 V over -40 to 85 C. The MODE pin selects a high-performance or a low-power range, and two 5-bit codes trim the matching stage's current (DM) and the noise-cancelling ratio (DP).

The amplifier is the common-source/source-follower noise canceller. M1, a shunt-feedback common-source stage, matches the input. M_bottom senses node A, and the follower M_top takes M1's drain through a high-pass, so M1's channel noise reaches OUT in opposite phases and cancels while the signal adds. A cascoded PMOS source M_par carries most of M_bottom's current, so M_top runs at the small transconductance that the cancelling ratio asks for.

```
            +------------------------------ lna_core ------------------------------+
  RFIN ---->| lna_amp: M1 with Rf, M_bottom, M_top, M_par, Cb-Rb, MODE switches    |----> OUT
            |            ^ VCAS  VGT  VGP  VGPD                                    |   (mixer)
            | core_mirrors: DAC diodes, RC gate filters, cascode and M_top replicas |
            |            ^ DM output            ^ DP output                        |
  DM4..0 -->| idac5 (DM) --> 20 uA --> idac5 (DP) <-- DP4..0                        |
  MODE ---->|      ^                                                               |
            +------|---------------------------------------------------------------+
                   | 20 uA
               bias_cgm
```

## Results

The core (lna_amp, core_mirrors and both idac5) is drawn in Magic and signed off on its layout. bias_cgm stays a schematic beside it. The figures below come from one `signoff run` on each configuration in signoff/, at the nominal codes DM = DP = 16, at the five corners of the locked limits:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.62 V | 85 C | low |

In `signoff run signoff/charter_lna.toml` every bench simulates lna_core from its capacitance-only extraction and bias_cgm from its schematic. signoff prints these rows as "met on the schematic", because bias_cgm in the bench is a schematic. The model rows take their figures from the model fitted to that same extraction at tt, and signoff prints them the same way.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| nf_hi: noise figure, high mode, 300 to 960 MHz, worst (dB) | 4.0 | 2.38 | 3.20 | 2.25 | 1.80 | 2.62 |
| Noise figure, high mode, 868 MHz (dB) | | 2.34 | 3.13 | 2.20 | 1.68 | 2.59 |
| gain_hi: gain into the mixer, high mode, 300 to 960 MHz, least (dB) | 14 | 19.59 | 17.92 | 18.10 | 20.16 | 18.45 |
| gain_lo: the same in low mode (dB) | 14 | 18.62 | 17.06 | 17.13 | 19.18 | 17.74 |
| s11_hi: S11, high mode, 300 to 960 MHz, worst (dB) | -8 | -13.1 | -9.9 | -10.2 | -14.8 | -12.3 |
| s11_lo: S11, low mode, 300 to 960 MHz, worst (dB) | -8 | -12.6 | -8.8 | -9.1 | -17.8 | -12.9 |
| nf_lo: noise figure, low mode, 868 MHz (dB) | 6.0 | 3.38 | 4.30 | 3.07 | 2.54 | 3.80 |
| stability_hi, stability_lo: least Rollett K, 10 MHz to 10 GHz | 1 | 2.20 / 1.99 | 2.35 / 2.11 | 2.26 / 2.05 | 2.13 / 1.98 | 2.33 / 2.14 |
| function: gain at 868 MHz from power-up, LO running (dB) | 14 | 19.76 | 17.80 | 17.98 | 20.34 | 18.61 |
| startup: bias_cgm 20 us after a 10 us ramp (uA), schematic | 5 | 20.1 | 19.1 | 13.3 | 20.4 | 30.1 |
| Upper -3 dB edge, high mode, from the 35 MHz peak (MHz) | | 957 | 851 | 879 | 1218 | 1175 |

| Row at tt | Limit | Value |
|---|---|---|
| power_hi: supply power, high mode | 22 mW | 16.4 mW |
| Supply power, low mode | | 10.1 mW |
| nf_hi_mismatch: worst noise figure at 868 MHz over 30 mismatch seeds, high mode, extracted core | 3.5 dB | 2.40 dB |
| nf_hi_typical: noise figure, 300 to 960 MHz (stretch) | 3.0 dB | 2.38 dB |
| iip3: two tones at 868 and 869 MHz, from the model (stretch) | -10 dBm | -10.44 dBm, unmet |
| model_agreement: model against the extracted core at 868 MHz, worse mode | 0.5 dB | 0.02 dB |
| model_gain_hi: the model's own gain at 868 MHz, high mode (project row) | 14 dB | 19.90 dB |
| model_current_hi: the model's supply current, high mode (project row) | 12.2 mA | 9.11 mA |

Against the schematic the extraction costs about 1 dB of gain at 960 MHz (20.55 to 19.59 dB at tt), because node B carries about 55 fF of wiring to AC ground and OX about 140 fF. The noise figure barely moves (2.40 to 2.38 dB at tt, 3.20 to 3.20 dB at ss_hot). S11 in low mode is the tightest row, -8.8 dB at ss_hot. In that mode the switched half of M_bottom sits in triode with its full gate capacitance on node A. The kit's models carry no gate resistance. doc/gate_resistance.md estimates it at 0.11 dB more noise figure in high mode, and the table does not include it.

`signoff run signoff/lna_core.toml` holds the core alone to the layout checks and to nf_hi_core:

| Check | Result |
|---|---|
| DRC, KLayout's deck and Magic's full rules | zero errors |
| LVS against build/xschem/lna_core.spice (Netgen) | match |
| nf_hi_core, on the extraction | 3.20 dB at worst (ss_hot), met at all five corners |
| Planted layout fault (one DAC unit in the wrong group) | caught by LVS |
| Core area | 34,303 um2 (206.2 x 166.3 um) |

![lna_core](doc/layout.png)

`signoff run signoff/charter_lna_schematic.toml` keeps lna_core on its schematic. Its benches read branch currents from devices by their schematic names, which the extraction renumbers. All its rows are met at the five corners, and the DP fault is caught:

| Row | Limit | Worst over the five corners |
|---|---|---|
| bias_headroom_hi, bias_headroom_lo: VDD less M_top's gate | 0.3 V | 0.54 V (ss_hot) |
| codes_dm_step: largest DM step | 3% | 2.43% |
| codes_dm_down, codes_dm_up: DM range from code 16 | 30% | -37.5%, +33.0% |
| codes_dp_step: largest DP step | 5% | 4.13% |
| codes_dp_up, codes_dp_down: DP range of I_top from code 16 | 35% | +47.2%, -40.0% |
| codes_itop: least I_top over every code | 0.1 mA | 0.18 mA |
| codes_ipar_share: largest I_par/I_bottom | 0.95 | 0.944 |
| codes_out_level: highest OUT over every code | 0.6 V | 0.44 V |

Recorded runs outside CI, each written by a make target:
- doc/crossings.md (`make crossings`): the short benches at seven crossings of the ranges, extracted core. Every row is met. The tightest is S11 in low mode, -8.9 dB at ff, 85 C, 1.62 V with high R and C.
- doc/dp_noise.md (`make dp-noise`): the noise figure over DP = 8 to 24 at tt and ss_hot, extracted core.
- doc/rc_extraction.md (`make rc`): branch currents on the schematic, the capacitance-only and the resistance-and-capacitance extraction.
- doc/code_sweep.md (`make codes`): I_top and OUT against every code at tt and ss_cold, schematic.
- doc/iip3.md and doc/im3.png (`make iip3`): the model's two-tone sweep from -45 to -10 dBm a tone, and one level on the extracted transistors.
- doc/settling.md (`make datasheet`): settling after power-up and after each MODE edge, extracted core, every corner.

The plots in doc/ (gain.png, noise_figure.png and s11.png, both modes at every corner from 100 MHz to 3 GHz, and compression.png from the model bench at tt) were written by `make datasheet` from the same run of signoff/charter_lna.toml, and doc/layout.png by `make picture`. The same target writes every row at every corner into doc/datasheet.md.

## Behavioural model

model/charter_lna.va is a Verilog-A view for the radio's system simulations, compiled by OpenVAF (`make model`). It carries, for each mode, the voltage gain into the mixer, a pole pair, the input resistance and capacitance, a cubic term of the input voltage and the supply current, and MODE is one of its pins. The model bench (charter_lna/model.py, a command bench of signoff/charter_lna.toml) simulates the extracted core at tt through signoff's header and netlist, fits the model to its .ac and input admittance in both modes and to a one-tone compression sweep at 868 MHz, runs the compiled model through the same fixtures, and prints the gain error, the model's IIP3 from two tones at 868 and 869 MHz, its P1dB and the fitted parameters. The fitted card is written beside the run, and doc/datasheet.md lists it.

In `signoff run signoff/charter_lna.toml` the model's gain at 868 MHz is within 0.02 dB of the extracted core, and its IIP3 is -10.44 dBm, 0.44 dB short of the stretch row, while the same two tones on the extracted transistors give -9.40 dBm (`make iip3`, doc/iip3.md). The row stays in signoff/pending with that figure.

The planted circuit fault tests/faults/degeneration_length.patch enters bias_cgm's degeneration resistor a tenth of its length. The supply current that the model fits from the transistors then breaks the project row model_current_hi, and the sign-off run reports the fault as caught.

## No logic

charter-lna holds no logic. MODE and the codes are static pins from the radio's register bank, and MODE's inverter is a transistor pair in core_mirrors. The sign-off's logic checks (a self-checking bench, a reset test and a routed flow with slack) therefore do not apply, and signoff marks logic, Liberty and arcs N/A with that reason.

## Using it

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | input | antenna port, 50 ohm, DC level one Vgs (0.80 to 0.87 V) |
| OUT | output | to the mixer's coupling capacitor, DC level near 0.3 V |
| MODE | input | 1 selects high performance, 0 low power |
| DM4 to DM0 | input | matching-stage current, nominal 16 |
| DP4 to DP0 | input | cancelling-ratio trim, nominal 16 |

RFIN is DC-coupled to the amplifier's input node, so the integrator must place a series capacitor of 1 nF or more between the antenna network and RFIN. A smaller one leaves part of M1's noise uncancelled at 300 MHz. The control pins are static CMOS levels from the radio's register bank. doc/datasheet.md gives the trim codes, the modes and the budgets.

## Running it

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, xschem, Magic, Netgen and the SKY130 kit under PDK_ROOT. OpenVAF compiles the model. Only a run whose last line is SIGNOFF PASS is signed off. Each of the three configurations now ends in SIGNOFF PASS. The stretch row iip3 is printed as missed and gates nothing, and signoff/pending lists it with its figure.

On a fresh machine, this installs what the project uses and runs the tests and the whole sign-off:

    bash .ci/run

On a clean clone with an empty HOME it took 16 to 18 minutes on 8 cores, most of it in the three sign-off runs.

This runs the tests alone:

    make test

Other targets:

| Target | Does |
|---|---|
| `make layout` | the core's GDS in build/layout/ from layout/lna_core.tcl |
| `make model` | the compiled model, build/model/charter_lna.osdi |
| `make iip3` | fits the model at tt, sweeps two tones through it and runs them once on the extracted transistors, into doc/iip3.md and doc/im3.png |
| `make ac MODE=hi CORNER=ss` | gain and bandwidth into the mixer (CORNER=ss runs ss_hot and ss_cold) |
| `make noise MODE=lo CORNER=ff` | noise figure from .noise |
| `make sp MODE=hi` | S11, K and Delta through scikit-rf, and a Touchstone file in build/sim/ |
| `make mc` | 30 fixed-seed mismatch samples of the high-mode noise bench at tt |
| `make pex CORNER=tt` | extracts the core and reruns the six benches behind the extracted rows |
| `make rc` | the bias point and end codes with wire resistance, into doc/rc_extraction.md |
| `make crossings` | the short benches at the crossings of the ranges, into doc/crossings.md |
| `make dp-noise` | the noise figure over DP codes 8 to 24, into doc/dp_noise.md |
| `make codes` | every DM and DP code in both modes at tt and ss_cold, into doc/code_sweep.md |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make plots` | the PNG plots in doc/ from the last sign-off run |
| `make datasheet` | `make iip3`, then the plots, the model's compression curves, every row at every corner into doc/datasheet.md from the last sign-off runs, and the settling bench at every corner into doc/settling.md |
| `make picture` | doc/layout.png from the core's GDS |

## Layout of the repository

| Place | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: lna_amp, core_mirrors, idac5, bias_cgm, and lna_core above them |
| layout/ | the Magic scripts of lna_core and its three leaves, and picture.py |
| netlist/charter_lna.spice | the SPICE top level |
| model/ | the Verilog-A model |
| benches/ | the ngspice decks, fixtures.spice (source, pad and mixer) and dut.spice |
| charter_lna/ | measurement code: raw files, noise figure, S-parameters, code sweep, settling, the model's fit and bench, the datasheet's table and plots |
| tests/ | pytest, cases/, fixtures/ and the planted faults in faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

scikit-rf is installed from PyPI under that name.
