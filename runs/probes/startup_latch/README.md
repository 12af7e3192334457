# Start-up with the switch gate SUK already high

The startup bench of the sign-off starts the zero-current state with SUK, the
gate of the start-up switches SUIS and SUSW, at 0 V, as the hold capacitor SUC
leaves it at power-up. `latch.py` starts the same transient with SUK at VDD,
the state that a loop which dies while the supply stays up would leave: SUQ
has pulled SUK high, SUSW is off and the pull-up cannot raise ST. It takes
the deck of `signoff sim signoff/wakref.toml startup --corner C --schematic`,
changes the initial voltage of SUK, keeps the first transient only, and runs
it with Gear integration and one thread.

    python3 runs/probes/startup_latch/latch.py [CORNER ...]

On `netlist/vref.spice` of this design (M4 33S, 129 fixed units, hvt SUSW),
`python3 runs/probes/startup_latch/latch.py` for the first four corners and
`python3 runs/probes/startup_latch/latch.py fs_cold sf_cold` for the other two
printed:

| corner | VREF | settled within 1 mV |
|---|---|---|
| ss_cold | 549.64 mV | 8.81 ms |
| tt | 531.65 mV | 5.74 ms |
| ff_hot | 512.65 mV | 4.80 ms |
| sf_hot | 502.87 mV | 6.83 ms |
| fs_cold | - | the transient stopped with a timestep too small at 52 fs |
| sf_cold | 504.06 mV | 6.31 ms |

With the trapezoidal rule the transient also stopped at ff_hot, at 71 fs,
which is why the probe uses Gear integration.

What this shows is limited. The transient starts from initial conditions on
GP, G12, G34, X, VREF, ST, SUK and the switch gates only; every other node,
the inner nodes of the mirror stacks among them, starts at 0 V under `uic`.
Those nodes charge in the first microseconds and can kick the loop, so a
start from this state does not prove that a dead loop with SUK at VDD and
every node at its own dead-state voltage restarts. In that state only
leakage can pull SUK low or ST high. The case stays open: no bench or row of
the project covers a loop that dies while the supply stays up.
