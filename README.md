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

The reference is a beta multiplier on res_high_po. IGB (20 uA at tt) feeds a one-finger replica of
M1 in a replica cascode, so M1 carries 32 times IGB. IBB (2 uA) runs into a diode-connected vertical
npn, and a res_high_po divider of 0.55 takes VWELL from it, so the well voltage falls with
temperature and can never exceed its share of the junction voltage. The coils are lumped models with
a Q of 15 and sit outside the drawn core.

## Results

<!-- results: begin -->
<!-- results: end -->

The rows and their limits are in `signoff/cueban.limits.toml`, a copy of the locked limits, and the
project's own rows are at the end of `signoff/cueban.toml`. What is not built or not met yet is in
`signoff/pending`.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner of the locked
limits (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for rows with samples, over 20 fixed mismatch
seeds at tt. The run times are the longest of tt, ss_cold and ff_hot for one run on one core,
measured with `signoff sim ... -j 1`, and each bench's time-out in `minutes` is about four times that.

| Bench | Analyses | Rows | Run time | Minutes |
|---|---|---|---|---|
| rf | .sp 0.1 to 10 GHz written as Touchstone, .noise at 1.4 GHz | s21, s11, noise_figure, stability | 1.1 s | 1 |
| wakeup | whole macro with its sequencer, PD falling 1 ns after a rising CLK edge, 15 us | wakeup_settling, ready_after_settling, well_bias_limit, active_power | 41 s | 3 |
| sleep | VDD ramps in 2 us with PD high and CLK stopped, then 5 us asleep | sleep_current, sleep_ready_low | 7.8 s | 1 |
| startup | the reference alone, VDD ramps of 0.1 us, 10 us and 1 ms | reference_startup | 2.0 s | 1 |
| main | whole macro wakes, then a -40 dBm tone at 1.4 GHz from READY | function_typical, function | 38 s | 3 |
| bodybias | reference, bias blocks and core, 5 us from a supply step | body_bias_current, well_bias_alone | 1.3 s | 1 |
| noise_reference | a matched 3 dB pad through the rf bench's noise path | noise_reference | 1.3 s | 1 |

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
thirteen edges after REF_EN, which is 3.50 to 3.75 us after PD at 4 MHz.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top levels `cueban_analog` and `cueban` |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `scripts/` | synthesis of the sequencer to sky130_fd_sc_hd, its SPICE writer, and the results table |
| `benches/` | ngspice decks and the scripts that turn their output into figures |
| `measure/` | measurement code: S-parameters and Rollett K, noise figure, settling, tone gain, worst corner |
| `sizing/` | gm/ID and fT tables of nfet_01v8 and pfet_01v8, with the script that sweeps them |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and notes on design failures |
| `tests/` | pytest cases and their inputs |

## Use

The project needs the `signoff` command, ngspice, Yosys and the SKY130 kit under `$PDK_ROOT`, and
Python 3.11 or newer with venv. Set up the Python environment and build the sequencer netlist with

```
make setup
make build
```

Print every bench's figures at tt with `make tt`. Run the tests, pytest and then `signoff run` on
each configuration in `signoff/`, with `make test`. `.ci/run` does all of this on a clean machine and
prints the pending list. After a run, `make results` writes the table above from
`build/signoff/cueban`.

Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending`
the run ends SIGNOFF OPEN.
