# Bench figures lost between ngspice plots

## What failed

The first power bench failed at tt with `&p_hi_mw: no such variable`, and the first codes bench wrote rows with empty mode, pin and code fields.

## Cause

Every analysis in an ngspice control block opens a new plot and makes it the current one. Vectors made with `let` in an earlier analysis plot are not visible from the new one. The power bench computed its high-mode figure before the second transient and printed it after, and the codes bench made its loop counters after its first operating point.

## Fix

The power bench prints each mode's figure before the next analysis starts. The codes bench makes its loop counters before the first analysis and keeps its supply value in the constants plot, which every later plot can see.
