# Cueban

Cueban is a 1.4 GHz low-noise amplifier hard macro on SKY130 for the receiver of a body-area-network
sensor node. It runs from one supply of 1.0 to 1.2 V over 0 to 70 C, gives at least 8 dB of S21 into
50 ohm below 1 mW, and sleeps below 1 uA between packets. The input device of an inductively
degenerated cascode sits in its own p-well inside a deep n-well, and that well is forward-biased to
about 0.33 to 0.41 V. The lower threshold lets the stack run in moderate inversion from a 1.0 V
supply. Two pins select a low-gain mode for strong signals and a low-power mode for short links.

```
              VDD ──────────────────────────────────────┬───────────────────────────────┐
                                                         │                   Ld 21.5 nH ║ Rsh 2.5 kohm
  RFIN ── attenuator ──┤├ Cdc ── Lg 40 nH ── Rg ── G ──┬── M1 ── M2 (gate on VCAS) ── D ──┤├ Cout ── RFOUT
          14 dB T,                                 │   │   │ p-well on VWELL
          bypassed in high gain              Rbig  │  Cex  S ── Ls 1.1 nH ── VSS
                                         VG ─/\/\/─┘

  PD, CLK,               ─REF_EN────> reference ─IGB─> gate-bias replica ─> VG
  LOW_GAIN, ─> sequencer ─POWER_SEL─>    (IGB to 4/9 in low power)
  LOW_POWER              ─BIAS_EN──────────────── ─IBB─> body-bias generator ─> VWELL
                         ─GAIN_SEL──> attenuator
                         ─READY─> pin
```

The reference is a beta multiplier on res_high_po. IGB (74 uA at tt) feeds a four-finger replica of
M1 in a replica cascode. The replica runs at M1's current density, in M1's p-well and at the
centroid of its array, so M1 carries eight times IGB. IBB (2 uA) runs into a diode-connected
vertical npn, and a res_high_po divider of 0.55 takes VWELL from it, so the well voltage falls with
temperature and can never exceed its share of the junction voltage. The coils are lumped models with
a Q of 15 and sit outside the drawn cells. Rsh damps the cascode above the band and holds the output
match over the corners (`doc/notes/output_match.rst`). Rg is M1's poly gate, which extraction does
not give, carried as its equivalent at G (`doc/notes/gate_resistance.rst`).

M2's gate sits on VCAS, fed from VDD through 2.5 kohm and held to S by 0.6 pF, so it follows M1's
source rather than the chip's supply. The decoupling is 2 pF behind 30 ohm, which damps the supply
bonds. The sequencer runs from VDD through 5 kohm with 2 pF of its own, so its clock edges stay off
the amplifier's supply (`doc/notes/package.rst`).

## Package

Every figure in this README and in the datasheet is taken at the pins of one package model, which
every bench wraps around the macro (`cueban_package` and `cueban_mount` in `ip/cueban.sp`):

| Item | Model |
|---|---|
| RF pads (RFIN, LGA, G, S, D, RFOUT) | 100 fF each to the chip's VSS |
| Supply bonds | VDD and VSS each through 1 nH in series with 0.1 ohm to the board |
| Off-chip parts | Ld and the supply source on the board's supply, Ls and the 50 ohm ports on the board's ground, Lg between the LGA and G pads |

Put into this package unchanged, the earlier design had S11 of -5.8 dB and K of 0.76 at tt, and K of
0.66 at ff_hot. Cex, Cout, Ld and Rsh were retuned for the pads, and M2's gate feed and the
decoupling were changed as above, so every row holds with the package. The before and after at tt and
at the worst corners, with the runs that gave them, are in `doc/notes/package.rst`.

## Modes

| Mode | LOW_GAIN | LOW_POWER | What changes |
|---|---|---|---|
| high gain | 0 | 0 | nothing, every row of the specification holds here |
| low power | 0 | 1 | the larger of the reference's two IGB legs opens, so M1 runs at 4/9 of its current |
| low gain | 1 | 0 | the attenuator's bypass switch opens and its T section takes about 14 dB |
| low gain, low power | 1 | 1 | both, recorded in the datasheet and held by no row |

The sequencer synchronises each mode pin through two flops and drives GAIN_SEL and POWER_SEL as
registered outputs. They load the synchronised pins on the edge that raises BIAS_EN, so a mode asked
for while PD is high or early in the wake-up is the one that settles. Once BIAS_EN is high, a pin
that differs from its output is loaded on the next rising edge, which also lowers READY and restarts
the count, and READY rises eleven edges after the last load. A pin change is therefore loaded on the
third rising edge after it, or the fourth when it comes within a few ns of an edge, 0.5 to 1 us at
4 MHz, and READY rises again 3.25 to 3.75 us after it. REF_EN and BIAS_EN stay high through a mode
change (`doc/notes/sequencer_modes.rst`).

The low-gain attenuator is its own drawn cell ahead of the core's DC block, so no switch can move
VG or VWELL (`doc/notes/low_gain_mode.rst`). Its bypass switch has its gate and its isolated p-well
fed through 40 kohm, so the channel floats at RF and costs high gain little. The low-power switch
sits at the supply end of the larger IGB leg (20 of 36 units, `doc/notes/low_power_mismatch.rst`),
and every other stack of the reference carries a held-on
switch at the same current density, so the mirror ratios hold (`doc/notes/low_power_leg.rst`).
The planted fault `tests/faults/power_switch_inverted.patch` drives that switch through an inverter,
as if POWER_SEL were active low, and the row lowpower_analog_power, the analog macro's power at the
rf_lowpower bench's operating point at tt, fails on it in a run of about a second.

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
- M2's gate strap rises to the plate of Ccas, which sits beside the cascode with Rcas, and Ccas's
  other plate reaches S on met3.
- Cdec's two units sit behind Rdec, a 30 ohm strip of generic poly with met4 straps.
- M1's gate fingers are contacted at both ends.
- Rsh is one res_high_po segment beside the cascode, from D to the VDD trunk.
- The npn replicas are the kit's fixed cell, placed by reference.
- The divider and Rbig are serpentines of equal res_high_po segments, one per schematic instance.
- The MIM capacitors are units of at most 30 um a side.

The core is 101.1 um by 102.0 um, 10,310 um² as drawn. Its p-well to deep n-well junction
is not extracted by Magic, so `cueban_analog` carries it as the kit's pw2dn diode with the drawn
well's 272.5 um² and 71.5 um of edge (`doc/notes/pw2dn_leak.rst`).

## Drawn attenuator

`cueban_attenuator` (`ip/cueban_attenuator.sp`, `layout/cueban_attenuator.py`) is 49.6 um by
62.0 um. The bypass switch is one row of 80 fingers of 10 um in a p-well inside a deep n-well, with
its RFIN and RFA buses on met1 to met4. The T's resistors are the kit's generic poly with four rows
of contacts at each head, and the four 40 kohm units are res_high_po. Its switch well (720.4 um², 115.1
um of edge) is carried in `cueban_analog` as a pw2dn diode, as M1's is
(`doc/notes/attenuator_layout.rst`).

![cueban_attenuator layout](doc/attenuator_layout.png)

## Model

`model/cueban_lna.va` is a Verilog-A two-port of the high-gain mode in its package that OpenVAF
compiles in `make build`. Its input is the RFIN pad, the coupling capacitor, the LGA pad, and the
gate coil in series with a resistance that holds the coil's loss, the attenuator's bypass switch and
Rg. At G a shunt capacitance holds the G pad and the gate's wiring, beside Rbig. M1 is a
transconductance i = g1 v + g3 v^3 from its drain (x) to S with its output conductance, where v lies
across Cgs, which holds M1's own cgs, Cex and the wiring from G to S. M1's well is a node of its own,
joined to G, S and x by M1's junctions and gate-to-bulk capacitance and to the chip's ground by the
well diode, and gmb1 acts on it. The source coil with its loss runs from S to the board's ground. The
cascode M2 joins x to D, and its gate is a node held to the supply by Rcas and to S by Ccas. The
output network is the load coil with its loss, Rsh, the drain node's capacitance with the D pad, the
series Cout and the RFOUT pad. Every pad and every capacitance of the chip returns to the chip's
ground, which reaches the board's ground through the package's ground bond, because that bond couples
the drain's swing back into the gate. The supply bond is left out (`doc/notes/model_package.rst`).
White noise sources sit at the input and at the drain.

The model bench (`benches/model.py`) makes the parameters afresh at every corner from block runs of
the transistors, with the extracted core in its package (`cueban_analog_board`), and never from
S-parameters. It finds the cascode by its channel from x to D, whatever net its gate is on.

| Parameter | Block run |
|---|---|
| gm, gmb, gds and the gate capacitances of M1 and M2 | operating point of the packaged macro, summed over the extracted fingers |
| junction and gate-to-bulk capacitances | operating point, for M1, M2 and every transistor on M1's well, each placed between the two nets it joins, with the well diode of `cueban_analog` |
| Cex, Ccas, Cdc and Cout | each capacitor's MIM units alone at the corner, found by the nets they join (G to S, the cascode's gate to S), with the extracted wiring beside them |
| Rbig, Rsh and Rcas | their segments alone at the corner |
| the coils and Rg | the netlist of `cueban_mount` |
| the pads and the ground bond | the netlist of `cueban_package` |
| the bypass switch's resistance | operating point of the packaged macro, its fingers' output conductance summed |
| input and output noise | .noise of the packaged macro, split by where each device's noise enters |
| g3 | single tones of -40 to -28 dBm on the packaged macro, from the gain's fall or rise with amplitude, against M1's gate-source voltage in the model's own linear run |

The bench then runs the model and the transistors' .sp at 1.4 GHz and prints `s21_error_db` for
model_agreement, the model's own `s21_db` for model_s21, and `iip3_dbm` from two tones of -40 and
-35 dBm each at 1400 and 1401 MHz on the model. `make linearity` runs the same two tones on the
transistors at tt and writes `doc/linearity.rst`.

These figures come from `signoff sim signoff/cueban.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 2` at commit 5cc9a55, with runs ended 2026-12-25 02:46 UTC.

| Corner | Model S21 (dB) | Transistors' S21 (dB) | s21_error_db | iip3_dbm |
|---|---|---|---|---|
| tt | 15.98 | 16.07 | 0.086 | -8.16 |
| ss_cold | 13.75 | 13.84 | 0.090 | +6.52 |
| ss_hot | 14.33 | 14.41 | 0.085 | -8.26 |
| ff_cold | 16.71 | 16.75 | 0.043 | -8.78 |
| ff_hot | 17.18 | 17.26 | 0.074 | -5.37 |

The model's cubic term is fitted to the single-tone gain, so its IIP3 is not the macro's two-tone
IIP3. At ss_cold the transistors' two-tone IIP3 is far below the model's, so the model's IIP3 must
not be read as the macro's there.

With `tests/faults/gate_leg_width_slip.patch` applied to a copy of that commit, the same command
gave a model S21 of 5.30 dB at ss_cold and 5.31 dB at ss_hot (runs ended 2026-12-25 02:48 UTC), so
model_s21 fails on the fault.

## Results

Each configuration in `signoff/` is run whole in CI. `signoff/cueban_core.toml` checks the drawn
core alone (DRC in Magic and in the kit's KLayout deck, LVS in netgen, capacitance extraction) and
holds core_s21 on the extracted netlist. `signoff/cueban_attenuator.toml` does the same for the drawn
attenuator and holds its loss in low gain and its bypass loss in high gain, limits of our own with no
locked file. `signoff/cueban.toml` holds every row of the macro, with the extracted core and
attenuator in every bench, the reference as its schematic with estimated wire loads, and the
sequencer as the flow's final netlist on the kit's cells. The rows of the modes are the project's
own, at the end of the file: lowpower_* in low power, lowgain_* in low gain, mode_* for mode
changes, stability_wide, mu_band, s22_typical and s22 for the high-gain repairs, and
well_bias_floor and lowpower_power_mismatch for the body bias and the low-power spread. Every bench
wraps the package model of the Package section around the macro, so every figure below is taken at
the package's pins.

The tables and bench times below come from the fresh-clone CI of commit 337ff7a (`.ci/run` with an
empty HOME on 8 cores, 2026-12-25 13:13 to 13:41 UTC, 1644 s), which ended SIGNOFF PASS on all three
configurations.

<!-- results cueban_core: begin -->
Generated by `scripts/results_table.py` from `signoff run signoff/cueban_core.toml` of 2026-12-25 13:14 UTC, which ended SIGNOFF PASS. Every figure is the worst over the row's corners or samples. Source gives the netlist of each block in the row's bench, as the configuration sets it: the extracted layout, the schematic, or the generated sequencer netlist, and for a figure of the model the netlists of its block runs.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| core_s21 | at least 8 | 13.84 | dB | ss_cold | core extracted, iref schematic, coil schematic, package schematic | met |
<!-- results cueban_core: end -->

<!-- results cueban_attenuator: begin -->
Generated by `scripts/results_table.py` from `signoff run signoff/cueban_attenuator.toml` of 2026-12-25 13:14 UTC, which ended SIGNOFF PASS. Every figure is the worst over the row's corners or samples. Source gives the netlist of each block in the row's bench, as the configuration sets it: the extracted layout, the schematic, or the generated sequencer netlist, and for a figure of the model the netlists of its block runs.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| attenuator_loss | at least 12 and at most 16 | 12.59 | dB | ss_hot | attenuator extracted | met |
| attenuator_bypass_loss | at most 0.5 | 0.3355 | dB | ss_hot | attenuator extracted | met |
<!-- results cueban_attenuator: end -->

<!-- results cueban: begin -->
Generated by `scripts/results_table.py` from `signoff run signoff/cueban.toml` of 2026-12-25 13:41 UTC, which ended SIGNOFF PASS. Every figure is the worst over the row's corners or samples. Source gives the netlist of each block in the row's bench, as the configuration sets it: the extracted layout, the schematic, or the generated sequencer netlist, and for a figure of the model the netlists of its block runs.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| s21 | at least 8 | 13.85 | dB | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| s21_mismatch | at least 8 | 15.27 | dB | tt sample 5 | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| s11 | at most -8 | -16.04 | dB | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| noise_figure | at most 5.5 | 3.54 | dB | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| stability | at least 1 | 1.111 |  | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| noise_figure_typical | at most 4 | 2.98 | dB | tt | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met (stretch) |
| function_typical | at least 8 | 15.95 | dB | tt | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| function | at least 8 | 13.49 | dB | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| active_power | at most 1 | 0.7539 | mW | tt | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| active_power_mismatch | at most 1 | 0.7823 | mW | tt sample 17 | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| sleep_current | at most 1 | 0.08664 | uA | ff_hot | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| wakeup_settling | at most 4 | 2.753 | us | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| ready_after_settling | at least 0 | 1021 | ns | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| well_bias_limit | at most 0.45 | 0.4059 | V | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| well_bias_limit_mismatch | at most 0.45 | 0.3833 | V | tt sample 1 | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| reference_startup | at least 2 | 55.68 | uA | ss_cold | iref schematic, core extracted, coil schematic, package schematic | met |
| model_agreement | at most 1 | 0.08999 | dB | ss_cold | model from core extracted, attenuator extracted, iref schematic, coil schematic | met |
| iip3 | at least -15 | -8.787 | dBm | ff_cold | model from core extracted, attenuator extracted, iref schematic, coil schematic | met (stretch) |
| sequencer_bench | at most 0 | 0 |  | tt | sequencer RTL | met |
| sequencer_reset | at most 0 | 0 |  | tt | sequencer RTL | met |
| sequencer_routing | at most 0 | 0 |  | tt | sequencer as routed by the flow | met |
| sequencer_setup | at least 0 | 0.691 | ns | tt | sequencer as routed by the flow | met |
| sequencer_hold | at least 0 | 0.2854 | ns | tt | sequencer as routed by the flow | met |
| sleep_ready_low | at most 0.1 | 1.655e-05 | V | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| body_bias_current | at most 3 | 2.067 | uA | tt | iref schematic, core extracted, coil schematic, package schematic | met |
| well_bias_alone | at most 0.45 | 0.4059 | V | ff_cold | iref schematic, core extracted, coil schematic, package schematic | met |
| stability_mu | at least 1 | 1 |  | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| noise_reference | at most 0.05 | 9.258e-07 | dB | ff_hot | no block | met |
| interrupt_ready_low | at most 0.1 | 0.001547 | V | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| interrupt_settling | at most 4 | 2.753 | us | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| interrupt_ready_after_settling | at least 0 | 1021 | ns | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| model_s21 | at least 8 | 13.76 | dB | ss_cold | model from core extracted, attenuator extracted, iref schematic, coil schematic | met |
| well_bias_floor | at least 0.25 | 0.3253 | V | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| stability_wide | at least 1 | 1 |  | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| mu_band | at least 1 | 1.03 |  | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| s22_typical | at most -10 | -19.09 | dB | tt | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| s22 | at most -8 | -8.948 | dB | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowpower_power | at most 0.45 | 0.353 | mW | tt | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| lowpower_s21 | at least 8 | 8.49 | dB | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowpower_s11 | at most -8 | -15.32 | dB | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowpower_noise_figure | at most 5.5 | 4.349 | dB | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowpower_settling | at most 4 | 2.728 | us | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| lowpower_ready_after_settling | at least 0 | 1043 | ns | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| lowpower_stability | at least 1 | 1 |  | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowpower_mu_band | at least 1 | 1.024 |  | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowpower_analog_power | at most 0.45 | 0.352 | mW | tt | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowpower_power_mismatch | at most 0.45 | 0.4016 | mW | tt sample 14 | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowgain_s21_max | at most 6 | 3.7 | dB | ff_hot | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowgain_s21_min | at least 0 | 0.7891 | dB | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowgain_s11 | at most -8 | -18.67 | dB | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowgain_compression | at least -1 and at most 1 | -0.1621 | dB | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowgain_power | at most 0.8 | 0.7539 | mW | tt | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| lowgain_stability | at least 1 | 1 |  | ff_cold | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| lowgain_mu_band | at least 1 | 1.048 |  | ff_hot | iref schematic, core extracted, attenuator extracted, coil schematic, package schematic | met |
| mode_change_settling | at most 4 | 2.729 | us | ss_cold | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| mode_ready_after_settling | at least 0 | 1041 | ns | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| mode_ready_low | at most 0.1 | 6.808e-05 | V | ss_hot | iref schematic, core extracted, attenuator extracted, coil schematic, supply_filter schematic, sequencer generated, package schematic | met |
| sequencer_steps_mismatch | at most 0.25 | 0.02246 | periods | tt sample 6 | sequencer generated | met |
<!-- results cueban: end -->

The rows and their limits are in `signoff/cueban.limits.toml` and `signoff/cueban_core.limits.toml`,
copies of the locked limits, and the project's own rows are at the end of `signoff/cueban.toml`.
What is not built or not met yet is in `signoff/pending`. Only a run whose last line is SIGNOFF PASS
is signed off. While items stand in `signoff/pending` the run ends SIGNOFF OPEN.

Three records are made outside CI. `doc/crossings.rst` holds each block's shortest bench at the
crossings of process, supply, temperature and passives that the ranges allow, `doc/mismatch.rst`
holds the rf and wakeup benches over 200 seeds at tt and 40 at ss_cold, and `doc/linearity.rst`
holds two tones on the transistors beside the model. `doc/datasheet.rst` gives the macro's figures
from the CI run, with the crossings and two recorded runs of single benches when they are given.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner of the locked
limits (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for rows with samples, over fixed mismatch seeds
at tt. Each bench's time-out in `minutes` leaves at least twice its run time.

<!-- bench times: begin -->
Generated by `scripts/bench_times.py`: each run time spans the files of the bench's run folder at tt, from the deck to the post script's log, in `signoff run signoff/cueban.toml` of 2026-12-25 13:41 UTC (SIGNOFF PASS), `signoff run signoff/cueban_attenuator.toml` of 2026-12-25 13:14 UTC (SIGNOFF PASS), `signoff run signoff/cueban_core.toml` of 2026-12-25 13:14 UTC (SIGNOFF PASS), where the configurations run side by side with pytest and each fills the cores. A bench that no row holds is not run there.
<!-- bench times: end -->

| Bench | Analyses | Rows | Run time | Minutes |
|---|---|---|---|---|
| core | the drawn core with its coils and the reference, .sp 0.1 to 20 GHz, .noise at 1.4 GHz (`signoff/cueban_core.toml`) | core_s21 | 1.6 s | 1 |
| attenuator | the drawn attenuator alone between 50 ohm ports, .sp at 1.4 GHz in both states (`signoff/cueban_attenuator.toml`) | attenuator_loss, attenuator_bypass_loss | 1.8 s | 1 |
| rf | high gain: .sp 0.1 to 20 GHz written as Touchstone, .noise from 0.8 to 2.0 GHz with a point at 1.4 GHz, the macro's supply power at its operating point | s21, s11, noise_figure, stability, stability_mu, stability_wide, mu_band, s22_typical, s22 | 1.0 s | 1 |
| rf_lowpower | as rf, LOW_POWER's output high | lowpower_s21, lowpower_s11, lowpower_noise_figure, lowpower_stability, lowpower_mu_band, lowpower_analog_power | 1.3 s | 1 |
| rf_lowgain | as rf, GAIN_SEL high | lowgain_s21_max, lowgain_s21_min, lowgain_s11, lowgain_stability, lowgain_mu_band | 1.0 s | 1 |
| rf_both | as rf, both high; no row, so CI does not run it (`make both` records it for the datasheet) | none | not run in CI | 1 |
| compression | six copies of the analog macro, single tones at 1.4 GHz: -30 and -10 dBm in low gain, -30, -24, -20 and -16 dBm in high gain, 14 whole periods from 20 ns | lowgain_compression | 55 s | 3 |
| wakeup | whole macro with its sequencer, PD falling 1 ns after the first rising CLK edge, 5.6 us | wakeup_settling, ready_after_settling, well_bias_limit, active_power | 61 s | 3 |
| wakeup_lowpower | as wakeup, LOW_POWER high from the start | lowpower_power, lowpower_settling, lowpower_ready_after_settling | 75 s | 3 |
| modes | whole macro: wake in high gain, LOW_POWER up, down, LOW_GAIN up, each 4 us apart and 10 ns before a rising edge, then PD high, LOW_POWER up and a second wake-up, 23.5 us | mode_change_settling, mode_ready_after_settling, mode_ready_low, lowgain_power | 290 s | 15 |
| interrupt | whole macro, PD raised again 1 us into a wake-up for 1 us, then falling at the late phase, 7.6 us | interrupt_ready_low, interrupt_settling, interrupt_ready_after_settling | 92 s | 5 |
| sleep | VDD ramps in 2 us with PD high and CLK stopped, then 5 us asleep | sleep_current, sleep_ready_low | 25 s | 1 |
| startup | the reference loaded by the core, VDD ramps of 0.1 us, 10 us and 1 ms | reference_startup | 7.1 s | 1 |
| main | whole macro wakes, then a -40 dBm tone at 1.4 GHz from READY to 3.99 us | function_typical, function | 100 s | 3 |
| bodybias | reference and core, 5 us from a supply step | body_bias_current, well_bias_alone | 1.3 s | 1 |
| sequencer | the sequencer alone with its macro loads, two wake-ups at opposite PD phases, LOW_GAIN raised before the first, LOW_POWER raised late in the first so that POWER_SEL reloads and READY falls while awake, 9 us | sequencer_steps_mismatch (200 seeds) | 33 s, mean of 200 seeds | 2 |
| noise_reference | a matched 3 dB pad through the rf bench's noise path | noise_reference | 0.4 s | 1 |
| model | command: block runs of the macro (operating point, each MIM, Rbig, Rsh and Rcas alone, .noise, single tones of -40 to -28 dBm for 30 ns at 16 steps a period), the model's parameters from them, then .sp of model and transistors and two tones on the model (`benches/model.py`) | model_agreement, model_s21, iip3 | 12 s | 2 |
| flow | command, no corners: the flow's route report, and OpenSTA on its final netlist and parasitics with one Liberty at a time (slow, fast) and a 5% derate | sequencer_routing, sequencer_setup, sequencer_hold | 0.9 s | 1 |
| loads | command: each sequencer output driven with 1 ns ramps on its own copy of the analog macro on its board, and on the sequencer bench's gates alone, the charge over the swing at each edge; no row, so CI does not run it (`make loads` writes `flow/loads.sdc` and `benches/sequencer_loads.sp` from it) | none | not run in CI | 2 |
| logic | command, no corners: the sequencer's RTL in Icarus, a self-checking bench over PD phases, PD raised at every step, clock stops and mode pins at every phase, and a reset test (`tb/`) | sequencer_bench, sequencer_reset | 0.2 s | 1 |

The logic bench compiles the two benches in `tb/` with the RTL in Icarus 13 and runs them. The
self-checking bench drops PD at nine phases, from 1 ns after a rising clock edge to 1 ns before one,
raises PD again after each of the first 18 edges of a wake-up, and stops the clock high and low with
PD high. It drives the mode pins with PD high, during the wake-up and while awake, at nine phases,
one after the other and together, and back before READY rises, and its reference model accepts a
pin change within 5 ns of an edge at that edge or the next (`doc/notes/sequencer_modes.rst`). A reference model counts the rising edges since PD fell, and the outputs are compared with it
1 ns after every rising edge and 0.1 ns after every rise of PD. Any output change away from those
edges is a failure. The reset test raises PD 5 ns into the run, because the reset is an edge and
never fires with PD high from time zero, and then samples the outputs for unknown values every
nanosecond and after every clock and PD edge.

`make linearity` runs one more bench outside CI, `benches/linearity.sp`: two tones of -45 and -40
dBm each at 1400 and 1401 MHz on the transistors at tt, 1 us to settle and 1 us to judge, about
2.5 minutes (`doc/notes/tone_levels.rst` gives why these levels). It writes `doc/linearity.rst` and `doc/two_tone.png`.

Every bench that runs the sequencer in transient sets a truncation tolerance of 1. At ngspice's default of 7, a closed latch node can flip within one coarse time
step, which looked like a hold race (`doc/notes/sequencer_time_steps.rst`).

Noise figure is referred to a 290 K source at every corner. ngspice's port resistances are
noiseless, so the input-referred noise of the rf bench is the macro's own, at the corner's
temperature, and F = 1 + inoise^2 / (4 k 290 K 50 ohm).

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm; held at VSS through 40 kohm in high gain and about 55 ohm in low gain, so drive it from a source at 0 V. A series DC block ahead of RFIN leaves it on the 40 kohm alone, and the wake-up then fails: at ss_cold the drain current settles later than 4 us and READY rises first. |
| RFOUT | output | RF output, 50 ohm, through the series MIM of the L-match |
| PD | input | power-down, active high; must be high while VDD ramps |
| CLK | input | 4 MHz sequencer clock, may stop while PD is high |
| LOW_GAIN | input | 1 selects the low-gain mode; synchronised to CLK, may change at any time |
| LOW_POWER | input | 1 selects the low-power mode; synchronised to CLK, may change at any time |
| READY | output | high once the bias has settled, low from the load of a mode change until it has settled again; meaningless until PD has been high once |
| VDD, VSS | supply | 1.0 to 1.2 V |

When PD falls, REF_EN rises on the second rising clock edge, BIAS_EN two edges later and READY
thirteen edges after REF_EN, which is 3.50 to 3.75 us after PD at 4 MHz. PD raised during a wake-up
returns the sequencer to reset at once, and the next fall starts the count again. The modes load
with BIAS_EN and on mode changes as described under Modes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, the drawn core's and attenuator's netlists, and the top levels `cueban_analog` and `cueban` |
| `layout/` | the gdstk scripts of the drawn core and attenuator and the script that plots them |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking Icarus bench and its reset test |
| `flow/` | the sequencer's stock OpenROAD flow: configuration, constraints, run script, the check of its final netlist and the timing script of the flow bench |
| `model/` | the Verilog-A model of the macro |
| `scripts/` | the sequencer's SPICE writer, the results and bench-time tables, the datasheet and the corner and linearity records |
| `benches/` | ngspice decks and the scripts that turn their output into figures |
| `measure/` | measurement code: S-parameters, K and mu, noise figure, settling, tone gain, compression, mode changes, sequencer steps, worst corner, records |
| `sizing/` | gm/ID and fT tables of nfet_01v8 and pfet_01v8, with the script that sweeps them |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet with its curves, design review, corner, mismatch and linearity records, the layout plot and notes on design failures |
| `tests/` | pytest cases, their inputs and the planted faults |

## Use

The project needs the `signoff` command, ngspice, Yosys, Magic, netgen, KLayout, Icarus Verilog 13,
OpenVAF, OpenROAD with OpenSTA (`sta`), OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit
under `$PDK_ROOT`, and Python 3.11 or newer with venv. Set up the Python environment (which installs
the measurement package so that any shell with the environment active can run a bench), and build
the sequencer, the model and the core's GDS with

```
make setup
make build
```

`make build` runs the kit's stock OpenROAD flow on the sequencer (`flow/run.sh`, about 80 s on three
cores) into `build/flow/`, checks its final netlist and writes the sequencer's SPICE netlist from it
(`doc/notes/sequencer_flow.rst`). It also compiles the model with OpenVAF and draws the core and the
attenuator.

Print every bench's figures at tt with `make tt`. Run the tests, pytest beside `signoff run` on
each configuration in `signoff/`, with `make test`. It builds what is missing, the flow beside pytest
and the drawn blocks' configurations, which do not need it, and starts the macro's configuration
once the sequencer's netlist is there. `.ci/run` runs `make setup` and `make test` on a clean machine
and prints the pending list. After a run, `make results` writes the tables above from `build/signoff/`,
and through `make datasheet` the tables and curves of `doc/datasheet.rst` from `build/signoff/cueban`,
taking in the crossings when `make crossings` has left its runs. It also takes in the runs of `make both`
(rf_both, which no row holds, at every corner) and `make latency` (the sequencer bench at ss_cold) when
they are there. `make linearity` runs the two-tone
record.
`make loads` measures the load of each sequencer output on the analog macro at every corner and rewrites `flow/loads.sdc` and `benches/sequencer_loads.sp`, which are committed, so CI needs no run of it. Run it, and then `make build`, whenever a block that the sequencer drives changes.
`make plot` redraws `doc/layout.png` and `doc/attenuator_layout.png`. `make crossings` and `make mismatch` run the records outside CI
(about 6 minutes and about 70 minutes on two cores) and rewrite their documents.
