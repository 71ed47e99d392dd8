# charter-lna

charter-lna is a wideband noise-cancelling low-noise amplifier for the sub-GHz radio of a SKY130 wireless microcontroller. It covers 300 to 960 MHz from a 50 ohm antenna port, drives the radio's passive quadrature mixer, and runs from 1.62 to 1.98 V over -40 to 85 C. The MODE pin selects a high-performance or a low-power range, EN powers the whole IP down, and two 5-bit codes trim the matching stage's current (DM) and the noise-cancelling ratio (DP). The IP is delivered as one drawn macro, charter_lna, with its LEF abstract.

The amplifier is the common-source/source-follower noise canceller. M1, a shunt-feedback common-source stage, matches the input. M_bottom senses node A, and the follower M_top takes M1's drain through a high-pass, so M1's channel noise reaches OUT in opposite phases and cancels while the signal adds. A cascoded PMOS source M_par carries most of M_bottom's current, so M_top runs at the small transconductance that the cancelling ratio asks for.

```
            +------------------------------ lna_core ------------------------------+
  RFIN ---->| lna_amp: M1 with Rf, M_bottom, M_top, M_par, Cb-Rb, MODE switches    |----> OUT
            |            ^ VCAS  VGT  VGP  VGPD  ENB                               |   (mixer)
            | core_mirrors: DAC diodes, RC gate filters, cascode, M_top replicas    |
            |   MODE and EN inverters, power-down switches                         |
            |            ^ DM output            ^ DP output                        |
  DM4..0 -->| idac5 (DM) --> 20 uA --> idac5 (DP) <-- DP4..0                       |
  MODE ---->|      ^                                                               |
  EN ---+-->|      |                                                               |
        |   +------|---------------------------------------------------------------+
        |          | 20 uA (IREF)
        +----> bias_cgm, with its own power-down switches
```

## Results

The whole IP is drawn in Magic: the core (lna_amp, core_mirrors and both idac5), the bias reference bias_cgm, and the macro charter_lna that joins them. The figures below come from one `signoff run` on each configuration in signoff/, at the nominal codes DM = DP = 16 and EN high, at the five corners of the locked limits:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.62 V | 85 C | low |

In `signoff run signoff/charter_lna.toml` every bench simulates lna_core and bias_cgm each from its own capacitance-only extraction, joined by the SPICE top level, and signoff prints every binding row as met on those extracted netlists. The stretch row iip3 and the three rows of the signal window (bias_ratio_bottom, bias_ratio_par and p1db_hi, below) are printed as missed and listed in signoff/pending. The macro's own extraction, with the wiring between the two cells, is held to the function row by signoff/charter_lna_macro.toml (below), because a macro listed in the main configuration would hide lna_core from the rows that are about it. The model rows take their figures from the model fitted to the same extractions at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| nf_hi: noise figure, high mode, 300 to 960 MHz, worst (dB) | 4.0 | 2.42 | 3.25 | 2.29 | 1.80 | 2.66 |
| Noise figure, high mode, 868 MHz (dB) | | 2.37 | 3.17 | 2.23 | 1.69 | 2.62 |
| gain_hi: gain into the mixer, high mode, 300 to 960 MHz, least (dB) | 14 | 19.53 | 17.88 | 18.06 | 20.10 | 18.37 |
| gain_lo: the same in low mode (dB) | 14 | 18.54 | 16.97 | 17.06 | 19.13 | 17.60 |
| s11_hi: S11, high mode, 300 to 960 MHz, worst (dB) | -8 | -12.5 | -9.6 | -9.8 | -14.1 | -11.7 |
| s11_lo: S11, low mode, 300 to 960 MHz, worst (dB) | -8 | -12.3 | -8.6 | -8.9 | -16.9 | -12.4 |
| nf_lo: noise figure, low mode, 868 MHz (dB) | 6.0 | 3.41 | 4.34 | 3.11 | 2.57 | 3.83 |
| stability_hi, stability_lo: least Rollett K, 10 MHz to 10 GHz | 1 | 2.21 / 2.03 | 2.36 / 2.14 | 2.26 / 2.08 | 2.15 / 2.01 | 2.34 / 2.18 |
| function: gain at 868 MHz from power-up, LO running (dB) | 14 | 19.70 | 17.71 | 17.86 | 20.27 | 18.53 |
| startup: bias_cgm 20 us after a 10 us ramp (uA) | 5 | 20.1 | 19.1 | 13.3 | 20.4 | 30.1 |
| power_down_corners: supply current with EN low (uA) | 5 | 0.55 | 0.39 | 0.28 | 0.88 | 3.36 |
| power_down_rfin: RFIN 2 ms after EN falls against its running level (mV, project row) | 200 | 72 | 98 | 97 | 32 | 49 |
| wakeup_settle: every branch current within 2% after EN rises, 4.7 nF (us) | 5 | 4.06 | 4.86 | 4.80 | 3.31 | 3.65 |
| wakeup_gain: gain 5 us after EN rises against EN high throughout (dB) | 1 | 0.003 | 0.012 | 0.017 | 0.0002 | 0.001 |
| wakeup_bias: bias current 20 us after EN rises (uA) | 5 | 20.1 | 19.1 | 13.3 | 20.4 | 30.1 |
| Upper -3 dB edge, high mode, from the 35 MHz peak (MHz) | | 947 | 846 | 871 | 1207 | 1162 |

| Row at tt | Limit | Value |
|---|---|---|
| power_hi: supply power, high mode | 22 mW | 16.4 mW |
| Supply power, low mode | | 10.1 mW |
| power_down: supply current with EN low (project row) | 1 uA | 0.55 uA |
| nf_hi_mismatch: worst noise figure at 868 MHz over 30 mismatch seeds, high mode, extracted | 3.5 dB | 2.43 dB |
| nf_hi_typical: noise figure, 300 to 960 MHz (stretch) | 3.0 dB | 2.42 dB |
| iip3: two tones at 868 and 869 MHz, from the model (stretch) | -10 dBm | -10.34 dBm, unmet |
| model_agreement: model against the extracted transistors at 868 MHz, worse mode | 0.5 dB | 0.02 dB |
| model_gain_hi: the model's own gain at 868 MHz, high mode (project row) | 14 dB | 19.85 dB |
| model_current_hi: the model's supply current, high mode (project row) | 12.2 mA | 9.12 mA |

Every row runs with the pad fixture of the antenna port: the kit's ESD diode variants to VDD and VSS as stripes of 100 um perimeter and 36 um2, and 0.3 pF of pad metal, 0.39 pF in all at tt. Against the previous run, with a linear 0.3 pF pad and node B pulled to VSS in power-down, the fixture, the keeper and G's switch cost 0.1 dB of noise figure and 0.1 dB of gain or less at every corner (gain_hi 17.90 dB and nf_hi 3.19 dB at ss_hot before). S11 in low mode is the tightest row. It fell from -8.79 to -8.34 dB at ss_hot, and taking 12 fF of wiring off node B in lna_amp brought it back to -8.64 dB (doc/layout.md, Node B and G). In low mode the switched half of M_bottom sits in triode with its full gate capacitance on node A, which costs about 0.5 dB of that S11 (an edit of the extracted netlist that took those gates off node A), but a switch in that half's gate or source would add noise or move its current in high mode, so it stays. `make pad-sweep` (doc/pad_sweep.md) gives every S11 row at every corner against the pad metal: they hold up to 0.5 pF of metal, about 0.6 pF in all. The kit's models carry no gate resistance. doc/gate_resistance.md estimates it at 0.11 dB more noise figure in high mode, and the table does not include it.

With EN low the supply current is 0.55 uA at tt and 3.4 uA at ff_hot, most of it the keeper's own half microamp and, at ff_hot, the keeper sinking MPL's leakage. The keeper holds RFIN within 32 to 98 mV of its running level 2 ms after EN falls, so the board capacitor keeps its charge. With the largest board capacitor the datasheet allows, 4.7 nF, every branch current is within 2% 4.86 us after EN rises at worst (ss_hot). A 10 nF capacitor took 6.4 us at tt on the schematic (doc/failure_wakeup_board_capacitor.md).

The sign-off run also plants four faults. Three are caught: the start-up injector wired to ngate (startup fails at every corner), the DM diode entered 4 um wide (model_current_hi reads 13.4 mA), and the start-up's power-down switch gated by ENB instead of EN (power_down_corners reads 36 to 109 uA). The fourth, bias_cgm's resistor length slipped a decimal, is a listed miss in signoff/pending (see Behavioural model below), so this configuration ends in SIGNOFF OPEN.

Each drawn cell has a configuration of kind analog, which runs KLayout's DRC deck and Magic's full rules, matches the layout against its netlist with Netgen and holds its extraction to one row at every corner:

| Configuration | Cell | DRC | LVS | Row on the extraction, worst over the corners | Area |
|---|---|---|---|---|---|
| signoff/lna_core.toml | lna_core | zero errors | match | nf_hi_core 3.25 dB at ss_hot (limit 4.0 dB) | 34,303 um2 |
| signoff/bias_cgm.toml | bias_cgm | zero errors | match | startup_bias 13.3 uA at ss_cold (at least 5 uA) | 4,176 um2 |
| signoff/charter_lna_macro.toml | charter_lna, with its LEF | zero errors | match against the top level over both cells | function_macro 17.72 dB at ss_hot (at least 14 dB) | 47,052 um2 |

The planted layout fault of lna_core (one DAC unit in the wrong group) is caught by LVS. On the macro's extraction the function row reads 19.71, 17.72, 17.89, 20.29 and 18.52 dB at the five corners, within 0.011 dB of the two cells' extractions, so the wiring between them costs nothing that the row can see.

![charter_lna](doc/layout.png)

`signoff run signoff/charter_lna_schematic.toml` keeps lna_core on its schematic. Its benches read branch currents from devices by their schematic names, which the extraction renumbers. All its rows are met at the five corners, and the DP fault is caught:

| Row | Limit | Worst over the five corners |
|---|---|---|
| bias_headroom_hi, bias_headroom_lo: VDD less M_top's gate | 0.3 V | 0.54 V (ss_hot) |
| codes_dm_step: largest DM step | 3% | 2.43% |
| codes_dm_down, codes_dm_up: DM range from code 16 | 30% | -37.4%, +33.0% |
| codes_dp_step: largest DP step | 5% | 4.14% |
| codes_dp_up, codes_dp_down: DP range of I_top from code 16 | 35% | +47.2%, -39.9% |
| codes_itop: least I_top over every code | 0.1 mA | 0.18 mA |
| codes_ipar_share: largest I_par/I_bottom | 0.95 | 0.944 |
| codes_out_level: highest OUT over every code | 0.6 V | 0.44 V |

Recorded runs outside CI, each written by a make target. The first four were run on the present design, the next two on the design before the switched half's cascode gates moved from MODEB to VCPB (Signal window, below), with the antenna port and the keeper, and the others on the design with EN before the antenna port and the keeper:
- doc/compression.md (`make compression`): input P1dB in both modes at every corner from a one-tone transient sweep, lna_core and bias_cgm extracted, beside the first version's figures and this bench's own on the design before that change.
- doc/crossings.md (`make crossings`): the short benches at eight crossings of the ranges, lna_core and bias_cgm extracted, run again with the switched half's cascode gates on VCPB. Every row is met. The tightest is S11 in low mode, -8.69 dB at ff, 85 C, 1.62 V with high R and C. The power-down rows run at ff, 85 C, 1.98 V too, where MPL's leakage into the keeper is largest: 4.12 uA with EN low, and RFIN within 132 mV of its running level.
- doc/dp_noise.md (`make dp-noise`): the noise figure over DP = 8 to 24 at tt and ss_hot, lna_core and bias_cgm extracted.
- doc/code_sweep.md (`make codes`): I_top and OUT against every code at tt and ss_cold, schematic.
- doc/pad_sweep.md (`make pad-sweep`): the worst S11 of each mode at every corner against the pad's metal capacitance, lna_core and bias_cgm extracted.
- doc/shared_antenna.md (`make antenna`): a transmitter on the shared antenna with EN low, at every corner and at ff, 85 C, 1.98 V, lna_core and bias_cgm extracted. doc/datasheet.md gives the transmitter level that the port takes and the gate-oxide voltages it leaves.
- doc/rc_extraction.md (`make rc`): branch currents on the schematic, on the capacitance-only extractions and with lna_core's resistance-and-capacitance extraction.
- doc/iip3.md and doc/im3.png (`make iip3`): the model's two-tone sweep from -45 to -10 dBm a tone, and one level on the extracted transistors.
- doc/settling.md (`make datasheet`): settling after power-up, after each MODE edge and after each EN edge, lna_core and bias_cgm extracted, every corner.

The plots gain.png, noise_figure.png and s11.png in doc/ (both modes at every corner from 100 MHz to 3 GHz) and the rows at every corner in doc/datasheet.md were written by the plots and datasheet modules that `make datasheet` calls, from sign-off runs of this design on the design machine, and doc/layout.png, the macro, by `make picture`. compression.png (the model bench's sweeps at tt), `make iip3` and the settling bench were not run again on this design.

## Signal window

The input 1 dB compression point is set where M_par's cascodes leave saturation, M_bottom enters triode and M_top's current runs out, all near 32 mV at node A. Five attempts to move those limits are recorded in doc/signal_window.md. They reached -17.1 to -18.3 dBm at tt, against -20.1 dBm on the landed design, but four of them missed S11 in low mode at ss_hot, the DM or DP trim range at 1.62 V, or the power-down current, and the fifth compressed earlier than a simpler one, so the landed design keeps the first version's bias levels. One part landed: the switched half's cascode gates now sit on VCPB, joined to VCP in high mode and lifted to VDD in low mode and in power-down, instead of hanging on MODE's inverter.

The window's rows in `signoff run signoff/charter_lna.toml`, extracted, are open in signoff/pending:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| bias_ratio_bottom: I_bottom/I1 against its width ratio, worse mode (%) | 1.0 | 0.87 | 2.80 | 1.50 | 1.87 | 1.62 |
| bias_ratio_par: I_par/I_MPL against its width ratio, worse mode (%) | 1.0 | 1.62 | 2.11 | 2.89 | 1.35 | 1.13 |
| p1db_hi: input P1dB at 868 MHz, high mode, transistors (dBm) | -17 | -20.13 | | | | |
| gain_hi_margin, gain_lo_margin: least gain from 300 to 960 MHz, high / low mode (dB) | 15.5 | 19.53 / 18.54 | 17.88 / 16.97 | 18.06 / 17.06 | 20.10 / 19.13 | 18.37 / 17.60 |

`make compression` gives input P1dB in both modes at every corner in doc/compression.md.

## Behavioural model

model/charter_lna.va is a Verilog-A view for the radio's system simulations, compiled by OpenVAF (`make model`). It carries, for each mode, the voltage gain into the mixer, a pole pair, the input resistance and capacitance, a cubic term of the input voltage and the supply current. MODE and EN are pins: with EN low the gain is zero and VDD draws idd_off, which defaults to 0.55 uA, the power_down bench's figure at tt, and is not fitted. RFIN sits at its fitted bias level (vin_dc), as the pin does, so the pad's ESD diodes stay off in the model's own one-tone sweep. The model bench (charter_lna/model.py, a command bench of signoff/charter_lna.toml) simulates the extracted lna_core and bias_cgm at tt through signoff's header and netlist, fits the model to their .ac and input admittance in both modes and to a one-tone compression sweep at 868 MHz, runs the compiled model through the same fixtures, and prints the gain error, the model's IIP3 from two tones at 868 and 869 MHz, its P1dB and the fitted parameters. The fitted card is written beside the run, and doc/datasheet.md lists it.

In `signoff run signoff/charter_lna.toml` the model's gain at 868 MHz is within 0.02 dB of the extracted transistors, and its IIP3 is -10.34 dBm, 0.34 dB short of the stretch row. The same two tones on the extracted transistors gave -9.42 dBm (`make iip3`, doc/iip3.md, on the design before the antenna port). The row stays in signoff/pending with that figure.

The planted circuit fault tests/faults/mirror_diode_width.patch enters the DM diode MDM 4 um wide instead of 6 um, in the schematic and the layout alike. Every current set from VGP rises by about half, and the supply current that the model fits from the transistors, 13.4 mA, breaks the project row model_current_hi (12.2 mA). With the pad's ESD diodes in the fixture this fault first went uncaught, because the model held RFIN at 0 V and its larger tones drove the diode to VSS into conduction, which stopped the model's one-tone sweep. The model now holds RFIN at its bias level. The older fault tests/faults/degeneration_length.patch is no longer caught and stays in as a listed miss in signoff/pending: bias_cgm's R1 is now drawn in one group of six equal bodies, so its slipped length takes R1 to R4 together, and the amplifier it leaves is so far off that the model bench stops before it prints the row's figure.

## No logic

charter-lna holds no logic. EN, MODE and the codes are static pins from the radio's register bank, MODE's and EN's inverters are transistor pairs in core_mirrors, and bias_cgm has its own pair for EN. The sign-off's logic checks (a self-checking bench, a reset test and a routed flow with slack) therefore do not apply, and signoff marks logic, Liberty and arcs N/A with that reason.

## Using it

The macro charter_lna (build/layout/charter_lna.gds, with its abstract build/layout/charter_lna.lef) is 273.0 x 172.3 um, 47,052 um2. RFIN is on its left edge and OUT on its right, VDD runs along the top edge and VSS along the bottom, and the control pins stand on the top edge at its left, away from both RF pins. doc/layout.md gives every pin's place.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | input | antenna port, 50 ohm, DC level one Vgs (0.80 to 0.83 V) when EN is high, held by the keeper within 0.2 V of that level when it is low |
| OUT | output | to the mixer's coupling capacitor, DC level near 0.3 V when EN is high, 0 V when it is low |
| EN | input | 1 runs the amplifier, 0 powers it down whatever MODE says |
| MODE | input | 1 selects high performance, 0 low power |
| DM4 to DM0 | input | matching-stage current, nominal 16 |
| DP4 to DP0 | input | cancelling-ratio trim, nominal 16 |

RFIN is DC-coupled to the amplifier's input node, so the integrator must place a series capacitor of 1 to 4.7 nF between the antenna network and RFIN. A smaller one leaves part of M1's noise uncancelled at 300 MHz, and a larger one slows the wake-up past 5 us. The pad ring is the integrator's, and every S11 row holds with up to 0.5 pF of pad metal beside ESD diodes like the benches' (doc/pad_sweep.md). The control pins are static CMOS levels from the radio's register bank. With EN low, every bias line is forced to its off rail, the keeper holds node B and with it RFIN within 0.15 V of their running level (doc/crossings.md), OUT sits at VSS, and the supply current is 0.55 uA at tt and 3.4 uA at ff_hot and 4.1 uA at ff, 85 C, 1.98 V (doc/crossings.md). A transmitter that shares the antenna may put up to +10 dBm on the port while EN is low, with no ESD diode conducting (`make antenna`, lna_core and bias_cgm extracted, doc/datasheet.md). After EN rises with the supply up, every branch current is within 2% of its final value in 4.9 us at worst (ss_hot, 4.7 nF). doc/datasheet.md gives the trim codes, the modes and the budgets.

## Running it

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, xschem, Magic, Netgen and the SKY130 kit under PDK_ROOT. OpenVAF compiles the model. Only a run whose last line is SIGNOFF PASS is signed off. bias_cgm, lna_core, charter_lna_macro and charter_lna_schematic end in SIGNOFF PASS. charter_lna ends in SIGNOFF OPEN, because its fault degeneration_length is a listed miss in signoff/pending (see Behavioural model). The stretch row iip3 is printed as missed and gates nothing, and signoff/pending lists it with its figure.

On a fresh machine, this installs what the project uses and runs the tests and the whole sign-off:

    bash .ci/run

On a clean clone with an empty HOME, two runs of the design before the signal-window rows took 29 min 50 s (105 CPU-minutes) and 32 min 28 s (119 CPU-minutes) on 8 cores, most of it in the five sign-off runs. Two runs of this design, with the bias bench now at every corner and four more levels in the model bench, took 33 min 56 s (118 CPU-minutes) while `make rc` held four cores for its first 22 minutes, and 26 min 13 s (100 CPU-minutes) on an otherwise idle machine. The longest sign-off checks (charter_lna's rows and faults, the macro's rows and the schematic's) took 5 to 21% longer in the second with the same work, so we take the spread to be the machine's.

This runs the tests alone:

    make test

Other targets, with the wall-clock time each took on 8 cores in the runs behind this README, timed by the shell. `make codes`, `make dp-noise`, `make rc` and `make crossings` ran while `make datasheet` held two to three cores, and each target's signoff runs spread their corners over the free cores.

| Target | Does | Time |
|---|---|---|
| `make netlists` | the leaf and core netlists from xschem into build/xschem/, and the whole IP's netlist build/netlist/charter_lna.spice | under 1 s |
| `make layout` | the GDS of lna_core, bias_cgm and the macro charter_lna in build/layout/, and the macro's LEF abstract | 25 s |
| `make model` | the compiled model, build/model/charter_lna.osdi | under 1 s |
| `make test` | the unit tests, after the three targets above | 12 s |
| `make iip3` | fits the model at tt, sweeps two tones through it and runs them once on the extracted transistors, into doc/iip3.md and doc/im3.png | 16 min |
| `make ac MODE=hi CORNER=ss` | gain and bandwidth into the mixer (CORNER=ss runs ss_hot and ss_cold, CORNER=ff both ff corners) | 19 s a corner |
| `make noise MODE=lo CORNER=ff` | noise figure from .noise | 19 s a corner |
| `make sp MODE=hi` | S11, K and Delta through scikit-rf, and a Touchstone file in build/sim/ whose header names the run | 19 s a corner |
| `make mc` | 30 fixed-seed mismatch samples of the high-mode noise bench at tt | 36 s |
| `make pex CORNER=tt` | reruns the six benches behind the extracted rows; each run extracts the layouts itself | 1.7 min a corner |
| `make rc` | the bias point and end codes with wire resistance, then noise_hi, sp_hi, sp_lo and the compression bench on both extractions at tt and ss_hot, into doc/rc_extraction.md | 8.8 min for the bias part. The first full run was stopped: the compression bench had not finished one level on the resistance extraction in 20 minutes |
| `make crossings` | the short benches and the power-down rows at the crossings of the ranges, into doc/crossings.md | under 5 min, while `make antenna` held three cores |
| `make pad-sweep` | sp_hi and sp_lo at every corner over seven pad capacitances, into doc/pad_sweep.md | about 2 min |
| `make antenna` | the shared-antenna bench at every corner and at ff, 85 C, 1.98 V, all at once, into doc/shared_antenna.md | 18.5 min (77 CPU-minutes) |
| `make compression` | the compression bench at every corner, five at a time, into doc/compression.md | 18 min, while two sign-off runs held most cores |
| `make dp-noise` | the noise figure over DP codes 8 to 24, into doc/dp_noise.md | 62 s |
| `make codes` | every DM and DP code in both modes at tt and ss_cold, into doc/code_sweep.md | 92 s |
| `make signoff` | `signoff run` on each configuration in signoff/, one after another | 27 min, while `make pad-sweep` and part of `make antenna` shared the cores; charter_lna alone took 13.9 min |
| `make plots` | the PNG plots in doc/ from the last sign-off run | 5 s |
| `make datasheet` | `make iip3`, then the plots, the model's compression curves, every row at every corner into doc/datasheet.md from the last sign-off runs, and the settling bench at every corner into doc/settling.md | 25 min |
| `make picture` | doc/layout.png from the macro's GDS; needs PYTHON_EXE to name a Python with the klayout module | under 1 s |

MODE must be hi or lo and CORNER one of the five corners, ss or ff. A target that takes them checks both before it builds or simulates anything, and names the values it takes.

`make sp` writes s21_868_db, S21 at 868 MHz into port 2's 50 ohm, which sits beside the mixer fixture behind a DC block. It is not the gain into the mixer, which ac_hi and ac_lo give.

## Layout of the repository

| Place | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: lna_amp, core_mirrors, idac5, bias_cgm, and lna_core above them |
| layout/ | the Magic scripts of the macro charter_lna, lna_core, its three leaves and bias_cgm, the drawing procedures they share (draw.tcl), and picture.py |
| netlist/charter_lna.spice | the SPICE top level, which joins lna_core and bias_cgm |
| model/ | the Verilog-A model |
| benches/ | the ngspice decks, fixtures.spice (source, pad and mixer) and dut.spice |
| charter_lna/ | measurement code: raw files, noise figure, S-parameters and Touchstone headers, code sweep, settling, the bias and wake-up command benches, the model's fit and bench, the datasheet's table and plots |
| tests/ | pytest, the decks it simulates in cases/ and the planted faults in faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

scikit-rf is installed from PyPI under that name.
