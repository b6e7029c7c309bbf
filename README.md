# Cueban

Cueban is a 1.4 GHz low-noise amplifier hard macro on SKY130 for the receiver of a body-area-network
sensor node. It runs from one supply of 1.0 to 1.2 V over 0 to 70 C, gives at least 8 dB of S21 into
50 ohm below 1 mW, and sleeps below 1 uA between packets. The input device of an inductively
degenerated cascode sits in its own p-well inside a deep n-well, and that well is forward-biased to
about 0.35 to 0.41 V. The lower threshold lets the stack run in moderate inversion from a 1.0 V
supply.

```
              VDD ───────────────┬──────────────────────────┐
                                 │                          Ld 20 nH
  RFIN ──┤├ Cdc ── Lg 40 nH ──── G ──┬── M1 ── M2 (gate on VDD) ── D ──┤├ Cout ── RFOUT
                                 │   │   │ p-well on VWELL
                           Rbig  │  Cex  S ── Ls 1.1 nH ── VSS
                       VG ─/\/\/─┘

  PD, CLK ─> sequencer ─REF_EN─> reference ─IGB─> gate-bias replica ─> VG
                       ─BIAS_EN──────────── ─IBB─> body-bias generator ─> VWELL
                       ─READY─> pin
```

The reference is a beta multiplier on res_high_po. IGB (72 uA at tt) feeds a four-finger replica of
M1 in a replica cascode. The replica runs at M1's current density, in M1's p-well and at the
centroid of its array, so M1 carries eight times IGB. IBB (2 uA) runs into a diode-connected
vertical npn, and a res_high_po divider of 0.55 takes VWELL from it, so the well voltage falls with
temperature and can never exceed its share of the junction voltage. The coils are lumped models with
a Q of 15 and sit outside the drawn core.

## Drawn core

`cueban_core` is one drawn cell with one netlist (`ip/cueban_core.sp`). It holds M1, M2, Cex, Cdc,
Cout, the decoupling capacitor, the gate-bias mirror with its replica cascode, Rbig and clamp, and
the body-bias generator with its npn replicas, divider and clamp. The replica must share M1's
p-well, so these blocks cannot be checked as separate cells. `layout/cueban_core.py` draws it with
gdstk into `build/layout/cueban_core.gds`.

![cueban_core layout](doc/layout.png)

- M1's 32 fingers sit in two islands of 16 with the replica's four fingers between them, in one
  p-well inside one deep n-well, with dummy fingers at every island end.
- The deep n-well is tied to VDD through an n-well ring, and a substrate ring on VSS surrounds it.
- M2 and the replica cascode sit beside the input array, in the substrate.
- The npn replicas are the kit's fixed cell, placed by reference.
- The divider and Rbig are serpentines of equal res_high_po segments, one per schematic instance.
- The MIM capacitors are units of at most 30 um a side.

The core is 98.7 um by 102.0 um, 10,065 um² as LVS reports it. Its p-well to deep n-well junction
is not extracted by Magic, so `cueban_analog` carries it as the kit's pw2dn diode with the drawn
well's 272.5 um² and 71.5 um of edge (`doc/notes/pw2dn_leak.rst`).

## Results

Each configuration in `signoff/` is run whole in CI. `signoff/cueban_core.toml` checks the drawn
core alone (DRC in Magic and in the kit's KLayout deck, LVS in netgen, capacitance extraction) and
holds core_s21 on the extracted netlist. `signoff/cueban.toml` holds every row of the macro, with
the extracted core in every bench, the reference as its schematic with estimated wire loads, and
the sequencer as its generated netlist on the kit's cells.

<!-- results cueban_core: begin -->
<!-- results cueban_core: end -->

<!-- results cueban: begin -->
<!-- results cueban: end -->

The rows and their limits are in `signoff/cueban.limits.toml` and `signoff/cueban_core.limits.toml`,
copies of the locked limits, and the project's own rows are at the end of `signoff/cueban.toml`.
What is not built or not met yet is in `signoff/pending`. Only a run whose last line is SIGNOFF PASS
is signed off. While items stand in `signoff/pending` the run ends SIGNOFF OPEN.

Two records are made outside CI. `doc/crossings.rst` holds each block's shortest bench at the
crossings of process, supply, temperature and passives that the ranges allow, and `doc/mismatch.rst`
holds the rf and wakeup benches over 200 seeds at tt and 40 at ss_cold.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner of the locked
limits (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for rows with samples, over fixed mismatch seeds
at tt. The run times are for one run on one core at tt, measured with `signoff sim ... -j 1` on the
extracted core, and each bench's time-out in `minutes` leaves several times that.

| Bench | Analyses | Rows | Run time | Minutes |
|---|---|---|---|---|
| core | the drawn core with its coils and the reference, .sp 0.1 to 10 GHz, .noise at 1.4 GHz (`signoff/cueban_core.toml`) | core_s21 | 2.0 s | 1 |
| rf | .sp 0.1 to 10 GHz written as Touchstone, .noise at 1.4 GHz | s21, s11, noise_figure, stability, stability_mu | 2.5 s | 1 |
| wakeup | whole macro with its sequencer, PD falling 1 ns after a rising CLK edge, 15 us | wakeup_settling, ready_after_settling, well_bias_limit, active_power | 38 s | 3 |
| interrupt | whole macro, PD raised again 1 us into a wake-up for 1 us, then falling at the late phase, 17 us | interrupt_ready_low, interrupt_settling, interrupt_ready_after_settling | 59 s | 5 |
| sleep | VDD ramps in 2 us with PD high and CLK stopped, then 5 us asleep | sleep_current, sleep_ready_low | 7.3 s | 1 |
| startup | the reference loaded by the core, VDD ramps of 0.1 us, 10 us and 1 ms | reference_startup | 7.6 s | 1 |
| main | whole macro wakes, then a -40 dBm tone at 1.4 GHz from READY | function_typical, function | 37 s | 3 |
| bodybias | reference and core, 5 us from a supply step | body_bias_current, well_bias_alone | 2.3 s | 1 |
| sequencer | the sequencer alone with its macro loads, two wake-ups at opposite PD phases, 10 us | sequencer_steps_mismatch (200 seeds) | 12 s | 2 |
| noise_reference | a matched 3 dB pad through the rf bench's noise path | noise_reference | 1.1 s | 1 |

Every bench that runs the sequencer in transient sets a truncation tolerance of 1. At ngspice's
default, a closed latch node can flip within one coarse time step, which looked like a hold race
(`doc/notes/sequencer_time_steps.rst`).

Noise figure is referred to a 290 K source at every corner. ngspice's port resistances are
noiseless, so the input-referred noise of the rf bench is the macro's own, at the corner's
temperature, and F = 1 + inoise^2 / (4 k 290 K 50 ohm).

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked on chip |
| RFOUT | output | RF output, 50 ohm, through the series MIM of the L-match |
| PD | input | power-down, active high; must be high while VDD ramps |
| CLK | input | 4 MHz sequencer clock, may stop while PD is high |
| READY | output | high once the bias has settled; meaningless until PD has been high once |
| VDD, VSS | supply | 1.0 to 1.2 V |

When PD falls, REF_EN rises on the second rising clock edge, BIAS_EN two edges later and READY
thirteen edges after REF_EN, which is 3.50 to 3.75 us after PD at 4 MHz. PD raised during a wake-up
returns the sequencer to reset at once, and the next fall starts the count again.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, the drawn core's netlist, and the top levels `cueban_analog` and `cueban` |
| `layout/` | the gdstk script of the drawn core and the script that plots it |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `scripts/` | synthesis of the sequencer to sky130_fd_sc_hd, its SPICE writer, the results table and the corner records |
| `benches/` | ngspice decks and the scripts that turn their output into figures |
| `measure/` | measurement code: S-parameters, K and mu, noise figure, settling, tone gain, sequencer steps, worst corner, records |
| `sizing/` | gm/ID and fT tables of nfet_01v8 and pfet_01v8, with the script that sweeps them |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | design review, corner and mismatch records, the layout plot and notes on design failures |
| `tests/` | pytest cases, their inputs and the planted faults |

## Use

The project needs the `signoff` command, ngspice, Yosys, Magic, netgen, KLayout and the SKY130 kit
under `$PDK_ROOT`, and Python 3.11 or newer with venv. Set up the Python environment (which installs
the measurement package so that any shell with the environment active can run a bench), and build
the sequencer netlist and the core's GDS with

```
make setup
make build
```

Print every bench's figures at tt with `make tt`. Run the tests, pytest and then `signoff run` on
each configuration in `signoff/`, with `make test`. `.ci/run` does all of this on a clean machine and
prints the pending list. After a run, `make results` writes the tables above from `build/signoff/`.
`make plot` redraws `doc/layout.png`. `make crossings` and `make mismatch` run the records outside CI
(about 6 minutes and about 70 minutes on two cores) and rewrite their documents.
