# Supply current: the power bench against the whole gate-level macro

Made by `make power-gates` on 2026-12-24, from commit c81ec55.

The power bench measures the supply current at 200 kS/s and tt in two transistor runs over the same frame period (cycles 6 to 20 after a reset released at 0.2 us, an input at code 603). The first runs the analog core and the reference with the controller's RTL through d_cosim. The second runs the controller's synthesised gates as kit transistors, loaded by the gates that they drive in the macro, with the comparator's transitions of the first run replayed through the macro's own buffer, no fine time steps around the comparator and steps of up to 10 ns between clock edges. The whole macro with the gates, as the power bench ran it before it was split, is the reference: every block as transistors in one run, with fine time steps after every falling clock edge and a 1 ns maximum step.

| Share (uA) | Power bench (two runs) | Whole macro (one run) |
|---|---|---|
| analog core and drivers | 13.580 | 13.624 |
| reference | 0.237 | 0.237 |
| controller gates | 6.397 | 6.383 |
| total | 20.215 | 20.244 |

The two runs' sum is -0.15 percent from the whole macro, within the 5 percent that the split must hold. Both frames converted 604 and 604.
