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

Every figure below is from the schematic (no layout has been drawn yet), from `signoff run signoff/charter_lna.toml` at the four corners of the specification: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, high R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C), at the nominal codes DM = DP = 16.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Noise figure, high mode, 300 to 960 MHz, worst (dB) | 4.0 | 2.52 | 3.06 | 2.35 | 2.07 |
| Noise figure, high mode, 868 MHz (dB) | | 2.39 | 3.02 | 2.27 | 1.76 |
| Gain into the mixer, high mode, 300 to 960 MHz, least (dB) | 14 | 17.97 | 18.11 | 17.78 | 16.39 |
| S11, high mode, 300 to 960 MHz, worst (dB) | -8 | -12.6 | -10.7 | -10.3 | -13.8 |
| S11, low mode, 300 to 960 MHz, worst (dB) | -8 | -12.2 | -9.9 | -9.6 | -14.3 |
| Noise figure, low mode, 868 MHz (dB) | 6.0 | 3.42 | 4.13 | 3.14 | 2.65 |
| Least Rollett K, 10 MHz to 10 GHz, high / low mode | 1 | 2.57 / 2.25 | 2.63 / 2.25 | 2.52 / 2.21 | 2.67 / 2.44 |
| Gain at 868 MHz from power-up with the LO running (dB) | 14 | 18.07 | 17.95 | 17.62 | 16.47 |
| Bias reference 20 us after a 10 us ramp (uA) | 5 | 20.1 | 19.1 | 13.3 | 20.4 |

| Figure at tt | Limit | Value |
|---|---|---|
| Supply power, high mode | 22 mW | 16.5 mW |
| Supply power, low mode | | 10.2 mW |
| Worst noise figure at 868 MHz over 30 mismatch seeds, high mode | 3.5 dB | 2.44 dB |
| Noise figure, 300 to 960 MHz, high mode (stretch) | 3.0 dB | 2.52 dB |
| IIP3 from the model (stretch) | -10 dBm | not built yet |
| Model against the extracted core at 868 MHz | 0.5 dB | not built yet |

The plots in doc/ (gain.png, noise_figure.png, s11.png) were written by `make plots` from the same run. The trim-code sweep at tt and ss_cold is in doc/code_sweep.md, written by `make codes`. The function bench took 21.4 s of CPU at tt, 24.5 s at ss_hot, 22.2 s at ss_cold and 24.6 s at ff_cold (the sign-off run's own decks rerun in ngspice on one thread under /usr/bin/time).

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

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, xschem and the SKY130 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While the core is not drawn, the run ends in SIGNOFF OPEN at best, and signoff/pending lists what is still open.

On a fresh machine, this installs what the project uses and runs the tests and the whole sign-off:

    bash .ci/run

This runs the tests alone:

    make test

Other targets:

| Target | Does |
|---|---|
| `make ac MODE=hi CORNER=ss` | gain and bandwidth into the mixer (CORNER=ss runs ss_hot and ss_cold) |
| `make noise MODE=lo CORNER=ff` | noise figure from .noise |
| `make sp MODE=hi` | S11, K and Delta through scikit-rf, and a Touchstone file in build/sim/ |
| `make mc` | 30 fixed-seed mismatch samples of the high-mode noise bench at tt |
| `make codes` | every DM and DP code in both modes at tt and ss_cold, into doc/code_sweep.md |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make plots` | the PNG plots in doc/ from the last sign-off run |

## Layout of the repository

| Place | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: lna_amp, core_mirrors, idac5 (written by gen_idac5.py), bias_cgm, and lna_core above them |
| netlist/charter_lna.spice | the SPICE top level |
| benches/ | the ngspice decks, fixtures.spice (source, pad and mixer) and dut.spice |
| charter_lna/ | measurement code: raw files, noise figure, S-parameters, code sweep, plots |
| tests/ | pytest, cases/, fixtures/ and the planted faults in faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

scikit-rf is installed from PyPI under that name.
