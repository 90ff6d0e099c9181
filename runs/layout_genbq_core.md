# Layout of genbq_core: coupling into the top-plate nets

Made on commit 278b51a by `make all` (which writes Magic's extraction of the core to
build/extracted/genbq_core.spice through `signoff extract`) and
`python3 scripts/coupling.py build/extracted/genbq_core.spice`. The extraction is
capacitance only. The fringe that Magic extracts between the two plates of each capacitor
(about 4.7 fF on each 6.8 um unit) is left out, because it acts in parallel with that
capacitor.

The signal nets (v1, vout, vin and the bottom plates c3l to c6l) couple 0.038 fF in all into
the top-plate nets, against the 10 fF from vout to vg1 that moves Q from 5.03 to 4.91. The phase
lines couple 2.87 fF in all, 0.84 fF of it from p2eb into vg2.

| Top-plate net | Driven net | fF |
|---|---|---|
| vg2 | p2eb | 0.8407 |
| c6r | p2eb | 0.2883 |
| vg1 | p1eb | 0.2797 |
| c3r | p1eb | 0.1830 |
| c3r | p2eb | 0.1830 |
| c4r | p1eb | 0.1829 |
| c5r | p1eb | 0.1829 |
| c5r | p2eb | 0.1829 |
| c4r | p2eb | 0.0775 |
| c6r | p1eb | 0.0775 |
| vg2 | p2e | 0.0762 |
| c4t0 | p1eb | 0.0350 |
| c4t0 | p2eb | 0.0350 |
| c6r | p2e | 0.0256 |
| c3r | p1e | 0.0255 |
| c3r | p2e | 0.0255 |
| c4r | p1e | 0.0255 |
| c5r | p1e | 0.0255 |
| c5r | p2e | 0.0255 |
| c4r | p2e | 0.0254 |
| c6r | p1e | 0.0254 |
| vg1 | p1e | 0.0254 |
| c6t3 | v1 | 0.0084 |
| c6t2 | c3l | 0.0061 |
| c4t0 | p1e | 0.0053 |
| c4t0 | p2e | 0.0053 |
| c5r | c4l | 0.0052 |
| c4t3 | c3l | 0.0050 |
| vg2 | p1eb | 0.0033 |
| c6t1 | vout | 0.0031 |
| c4t2 | c5l | 0.0027 |
| c6t0 | c4l | 0.0024 |
| c4r | c3l | 0.0020 |
| c3r | v1 | 0.0016 |
| c6r | c3l | 0.0014 |
| c4t1 | p1eb | 0.0010 |
| c4t1 | p2eb | 0.0010 |

From signal nets 0.0379 fF in all, from phase lines 2.8695 fF in all.
