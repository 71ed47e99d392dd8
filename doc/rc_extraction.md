# Resistance of the core's wiring

Written by `make rc` from the bias command bench (charter_lna/bias.py) on lna_core's schematic and its
capacitance-only extraction through signoff/charter_lna.toml, and on its resistance-and-capacitance extraction through
benches/rc.toml. bias_cgm is its schematic in the first run and its capacitance-only extraction in the
other two. Cases: hi and lo are the two modes at DM = DP = 16,
the others are high mode with one pin at an end code.

## tt

| Figure | schematic | capacitance | rc |
|---|---|---|---|
| itop_ma_hi | 0.9245 | 0.9243 | 1.055 |
| ipar_over_ibottom_hi | 0.8687 | 0.8685 | 0.849 |
| ibottom_over_i1_hi | 4.074 | 4.068 | 4.179 |
| itop_ma_lo | 0.4752 | 0.4769 | 0.5943 |
| ipar_over_ibottom_lo | 0.8655 | 0.8649 | 0.8357 |
| ibottom_over_i1_lo | 2.044 | 2.042 | 2.132 |
| itop_ma_dp0 | 1.48 | 1.471 | 1.526 |
| ipar_over_ibottom_dp0 | 0.7827 | 0.7835 | 0.7725 |
| ibottom_over_i1_dp0 | 3.94 | 3.931 | 4.001 |
| itop_ma_dp31 | 0.4426 | 0.4478 | 0.6193 |
| ipar_over_ibottom_dp31 | 0.9391 | 0.9383 | 0.9143 |
| ibottom_over_i1_dp31 | 4.205 | 4.2 | 4.331 |
| itop_ma_dm0 | 0.4927 | 0.4935 | 0.5584 |
| ipar_over_ibottom_dm0 | 0.889 | 0.8886 | 0.8734 |
| ibottom_over_i1_dm0 | 4.133 | 4.128 | 4.214 |
| itop_ma_dm31 | 1.366 | 1.365 | 1.549 |
| ipar_over_ibottom_dm31 | 0.855 | 0.8549 | 0.8334 |
| ibottom_over_i1_dm31 | 4.046 | 4.039 | 4.159 |

## ss_cold

| Figure | schematic | capacitance | rc |
|---|---|---|---|
| itop_ma_hi | 0.6354 | 0.6287 | 0.6896 |
| ipar_over_ibottom_hi | 0.855 | 0.8552 | 0.8401 |
| ibottom_over_i1_hi | 4.045 | 4.041 | 4.129 |
| itop_ma_lo | 0.326 | 0.3235 | 0.3831 |
| ipar_over_ibottom_lo | 0.8518 | 0.8516 | 0.8279 |
| ibottom_over_i1_lo | 2.03 | 2.029 | 2.103 |
| itop_ma_dp0 | 0.9677 | 0.9555 | 0.98 |
| ipar_over_ibottom_dp0 | 0.7713 | 0.7718 | 0.7633 |
| ibottom_over_i1_dp0 | 3.906 | 3.899 | 3.954 |
| itop_ma_dp31 | 0.346 | 0.3431 | 0.4239 |
| ipar_over_ibottom_dp31 | 0.9237 | 0.9236 | 0.9052 |
| ibottom_over_i1_dp31 | 4.185 | 4.183 | 4.287 |
| itop_ma_dm0 | 0.3489 | 0.3449 | 0.372 |
| ipar_over_ibottom_dm0 | 0.8727 | 0.8727 | 0.8619 |
| ibottom_over_i1_dm0 | 4.112 | 4.109 | 4.173 |
| itop_ma_dm31 | 0.922 | 0.913 | 1.01 |
| ipar_over_ibottom_dm31 | 0.8434 | 0.8437 | 0.8256 |
| ibottom_over_i1_dm31 | 4.014 | 4.009 | 4.111 |

## ff_cold

| Figure | schematic | capacitance | rc |
|---|---|---|---|
| itop_ma_hi | 0.9717 | 0.9756 | 1.15 |
| ipar_over_ibottom_hi | 0.8726 | 0.8724 | 0.8485 |
| ibottom_over_i1_hi | 4.177 | 4.166 | 4.306 |
| itop_ma_lo | 0.496 | 0.5006 | 0.6533 |
| ipar_over_ibottom_lo | 0.8703 | 0.8695 | 0.8347 |
| ibottom_over_i1_lo | 2.094 | 2.09 | 2.201 |
| itop_ma_dp0 | 1.596 | 1.591 | 1.702 |
| ipar_over_ibottom_dp0 | 0.7831 | 0.7843 | 0.7668 |
| ibottom_over_i1_dp0 | 4.03 | 4.017 | 4.125 |
| itop_ma_dp31 | 0.439 | 0.4487 | 0.6543 |
| ipar_over_ibottom_dp31 | 0.9445 | 0.9434 | 0.9168 |
| ibottom_over_i1_dp31 | 4.329 | 4.319 | 4.473 |
| itop_ma_dm0 | 0.5418 | 0.5468 | 0.6395 |
| ipar_over_ibottom_dm0 | 0.8888 | 0.8882 | 0.8687 |
| ibottom_over_i1_dm0 | 4.278 | 4.267 | 4.38 |
| itop_ma_dm31 | 1.391 | 1.394 | 1.649 |
| ipar_over_ibottom_dm31 | 0.8627 | 0.8627 | 0.8361 |
| ibottom_over_i1_dm31 | 4.126 | 4.115 | 4.273 |
