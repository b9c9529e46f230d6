# Gain product over corners

The row gain_product holds the product of pump current and oscillator gain within
0.707 to 1.414 of the value the filter was sized for (Icp Kvco = 40 uA x 1.0 GHz/V).

## Attempt 1: constant-gm bias with a weak-inversion control pair

The beta multiplier (K = 4, R1 = 7.4 kOhm x rscale) sets Iunit, the pump mirrors Iunit,
and the ring's control transconductor is a 12-fin pair whose tail is a mirror of Iunit.

| Corner | Iunit (uA) | Kvco (GHz/V) | Iunit x Kvco over tt |
|---|---|---|---|
| tt | 10.05 | 2.12 | 1.00 |
| ss | 9.35 | 0.72 | 0.32 |
| ff | 10.64 | 3.37 | 1.68 |

Run: ring bench (`benches/ring.py`), schematic, at each corner. With the pump at 20 uA
(two units), the product is 1.06 of design at tt and, scaling the pump currents that the pump
bench measured, about 0.3 at ss and 1.8 at ff, so the row
would fail at both ends.

Cause: the pair runs in weak inversion, so its gm follows I/(n kT/q), which falls by
about 1.6 from -40 to 125 C while Iunit stays nearly flat. The 1/R law of the plan needs a
pair in strong inversion, where gm follows sqrt(beta I), or the switched-capacitor
resistor of the fallback.

Next attempt: a control pair in strong inversion (fewer fins, more tail current) with the
tail headroom checked at ss.
