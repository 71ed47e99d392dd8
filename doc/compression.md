# Compression

Written by `make compression` from the compression command bench (charter_lna/compression.py), run as
`signoff sim signoff/charter_lna.toml compression --corner CORNER --samples 0`, so lna_core and bias_cgm
are their capacitance-only extractions with the pad's ESD fixture at RFIN and the mixer at OUT.

One tone at 868 MHz drives RFIN from a noiseless 50 ohm source through the board's 1 nF, at -40 and -30 dBm and then in 1 dB steps from -26 to -8 dBm. Each level is a transient of 16 periods from the bias point, and the tone is read at RFIN and OUT over the last six. Input P1dB is the available power at which the gain first falls 1 dB below its value at -40 dBm, interpolated between the two levels either side.

The first version's figures are those of the design review (D1) and the window's goals, from a transient with a noiseless source on the first version's extraction, and the goal is at least 2 dB above them. The columns marked before are this bench's own figures on the design before the window was widened (commit cdbc73f, with the antenna port), run once and kept in charter_lna/compression.py.

| Corner | Gain, high (dB) | P1dB, high (dBm) | Before, high (dBm) | First version, high (dBm) | Over the first version (dB) | Gain, low (dB) | P1dB, low (dBm) | Before, low (dBm) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 19.84 | -20.0 | -20.0 | -19.3 | -0.7 | 18.86 | -20.1 | -20.1 |
| ss_hot | 18.26 | -21.4 | -21.4 | -20.4 | -1.0 | 17.35 | -21.5 | -21.5 |
| ss_cold | 18.41 | -22.1 | -22.1 | -21.9 | -0.2 | 17.43 | -22.3 | -22.3 |
| ff_cold | 20.30 | -18.1 | -18.2 |  |  | 19.34 | -18.4 | -18.4 |
| ff_hot | 18.58 | -20.5 | -20.5 |  |  | 17.83 | -20.4 | -20.4 |
