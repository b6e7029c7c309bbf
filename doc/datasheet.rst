Cueban datasheet
================

Cueban is a 1.4 GHz low-noise amplifier hard macro on SKY130 for the receiver of a body-area-network
sensor node. It runs from one supply of 1.0 to 1.2 V over 0 to 70 C between 50 ohm ports, and sleeps
between packets with PD high. The input device of an inductively degenerated cascode
sits in its own p-well inside a deep n-well, and a body-bias generator forward-biases that well to
about 0.33 to 0.41 V, so the stack runs in moderate inversion from a 1.0 V supply. A wake-up sequencer
clocked at 4 MHz enables the reference and the bias in turn when PD falls, and raises READY once the
bias has settled. Two pins select a low-gain mode for strong signals and a low-power mode for short
links.

The macro holds the drawn attenuator ``cueban_attenuator`` at RFIN, the drawn core ``cueban_core``
(input device, cascode, MIM capacitors, gate-bias mirror and body-bias generator), the current
reference and the sequencer, which runs from an RC-filtered branch of VDD so that its clock edges
stay off the amplifier's supply. The attenuator is a switched T of about 14 dB ahead of the core's DC
block, bypassed by a wide nfet in high gain. The three coils and the ESD protection are left to the
chip.

Every figure below is untrimmed and comes from ngspice runs of the transistors. Its source names the
netlist of each block in the figure's testbench.

=======================  ================================================================================
Source                   Netlist
=======================  ================================================================================
extracted core           extracted by Magic from the core's layout, with capacitance only
extracted attenuator     extracted by Magic from the attenuator's layout, with capacitance only
schematic reference      the reference as drawn by hand in SPICE, with estimated wire loads
schematic supply filter  the sequencer's supply filter as drawn by hand in SPICE
generated sequencer      written from the stock OpenROAD flow's final netlist, on the kit's cell netlists
model                    the Verilog-A model, with its parameters from block runs at the same corner
=======================  ================================================================================

Every figure is taken at the pins of the package model below, which every testbench wraps around the
macro, with the coils as lumped models of the values given under "What the chip provides".

===================================  =========================================================================
Item                                 Model
===================================  =========================================================================
RF pads (RFIN, LGA, G, S, D, RFOUT)  100 fF each to the chip's VSS
Supply bonds                         VDD and VSS each through 1 nH in series with 0.1 ohm to the board
Off-chip parts                       Ld and the supply source on the board's supply, Ls and the 50 ohm ports
                                     on the board's ground, Lg between the LGA and G pads
===================================  =========================================================================

A package with more pad capacitance or longer supply bonds must be checked again. The design against
this model is described in ``doc/notes/package.rst``.

Pins
----

=========  =========  =================================================================================
Pin        Direction  Description
=========  =========  =================================================================================
RFIN       input      RF input, 50 ohm. Held at VSS through 40 kohm in high gain and about 55 ohm in low
                      gain, so drive it from a source at 0 V. A series DC block ahead of RFIN leaves it
                      on the 40 kohm alone, and the wake-up then fails: at ss_cold the drain current
                      settles later than 4 us and READY rises first.
RFOUT      output     RF output, 50 ohm, through the series MIM capacitor of the L-match
PD         input      power-down, active high, must be high while VDD ramps
CLK        input      4 MHz sequencer clock, may stop while PD is high
LOW_GAIN   input      1 selects the low-gain mode. Synchronised to CLK, may change at any time.
LOW_POWER  input      1 selects the low-power mode. Synchronised to CLK, may change at any time.
READY      output     high once the bias has settled, low from the load of a mode change until it has
                      settled again, meaningless until PD has been high once
VDD        supply     1.0 to 1.2 V
VSS        supply     ground
=========  =========  =================================================================================

The core also brings out the coil terminals LGA, G, S and D, which the chip connects as given under
"What the chip provides".

Operating conditions
--------------------

==========================  ===============  ==========================================
Condition                   Range            Note
==========================  ===============  ==========================================
Supply VDD                  1.0 to 1.2 V     1.1 V nominal
Temperature                 0 to 70 C
Clock CLK                   4 MHz            may stop while PD is high
LOW_GAIN and LOW_POWER      0 V or VDD       may change at any time
Source and load impedance   50 ohm           source at 0 V (DC-coupled)
PD at power-up              high             PD is the sequencer's only reset
==========================  ===============  ==========================================

We characterise the macro at the five corners of its sign-off. The slow corners take high resistance
and capacitance, and the fast corners low.

=======  =======  ======  ===========  ========================
Corner   Process  Supply  Temperature  Resistors and capacitors
=======  =======  ======  ===========  ========================
tt       tt       1.1 V   27 C         typical
ss_cold  ss       1.0 V   0 C          high
ss_hot   ss       1.0 V   70 C         high
ff_cold  ff       1.2 V   0 C          low
ff_hot   ff       1.2 V   70 C         low
=======  =======  ======  ===========  ========================

Electrical characteristics
--------------------------

The figures in this section are in high gain at full power, with LOW_GAIN and LOW_POWER low. The
Modes section gives the other modes.

.. datasheet characteristics: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. Min and Max are the extremes over the corners tt, ss_cold, ss_hot, ff_cold,
ff_hot and, for the bodybias, rf, sleep, startup and wakeup testbenches, the 8 crossings of the Crossings
record, from the ``make crossings`` runs in ``build/crossings``, which ended on 2026-12-25 between 03:42
and 05:34 UTC. Each is given with its corner or crossing, and Typ is the value at tt. Source gives the
netlists that the figure's testbench simulated.

===========================  ===================================================  ============================  ======  =============================  ====  ======================================  =======================================================================================================
Parameter                    Conditions                                           Min                           Typ     Max                            Unit  Limit                                   Source
===========================  ===================================================  ============================  ======  =============================  ====  ======================================  =======================================================================================================
S21                          1.4 GHz, 50 ohm ports                                13.85 (ss_cold)               16.08   17.27 (ff_hot)                 dB    at least 8                              extracted core, extracted attenuator, schematic reference
S11                          1.4 GHz                                              -23.59 (sf_cold_1v0)          -21.38  -14.26 (ff_hot_passives_high)  dB    at most -8                              extracted core, extracted attenuator, schematic reference
S22                          1.4 GHz                                              -22.86 (sf_cold_1v0)          -19.09  -8.95 (ss_hot)                 dB    at most -10 at tt, at most -8           extracted core, extracted attenuator, schematic reference
S12                          1.4 GHz                                              -54.3 (ss_cold_passives_low)  -50.5   -44.8 (ff_hot_passives_high)   dB                                            extracted core, extracted attenuator, schematic reference
Noise figure                 1.4 GHz, 290 K source, from .noise                   2.62 (ff_cold)                2.98    3.54 (ss_hot)                  dB    at most 5.5, at most 4 at tt (stretch)  extracted core, extracted attenuator, schematic reference
Lowest Rollett K             0.1 to 10 GHz                                        1.111 (ss_cold)               1.161   1.192 (ff_hot_1v0)                   at least 1                              extracted core, extracted attenuator, schematic reference
Lowest mu                    0.1 to 10 GHz                                        1.0001 (ff_cold)              1.0001  1.0001 (ss_cold)                     at least 1                              extracted core, extracted attenuator, schematic reference
Lowest of K and mu           0.1 to 20 GHz                                        1.0001 (ff_cold)              1.0001  1.0001 (ss_cold)                     at least 1                              extracted core, extracted attenuator, schematic reference
Lowest mu                    1 to 20 GHz                                          1.0297 (ff_cold)              1.0336  1.0393 (ss_cold_passives_low)        at least 1                              extracted core, extracted attenuator, schematic reference
Frequency of lowest mu       1 to 20 GHz                                          2.0 (ff_hot)                  8.5     9.1 (ff_cold)                  GHz                                           extracted core, extracted attenuator, schematic reference
Gain in transient            -40 dBm at 1.4 GHz, after waking with the sequencer  13.49 (ss_cold)               15.95   17.42 (ff_hot)                 dB    at least 8                              extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Active power                 awake, 4 MHz clock                                   0.5149 (ss_cold)              0.7539  1.2060 (ff_hot)                mW    at most 1 at tt                         extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Sleep current                PD high, clock stopped                               1.25 (sf_cold_1v0)            6.1     86.6 (ff_hot_passives_high)    nA    at most 1000 at ff_hot                  extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Body-bias generator current  IBB and its own supply                               1.540 (ss_cold)               2.067   3.091 (ff_hot)                 uA    at most 3 at tt                         extracted core, schematic reference
Lowest reference current     after VDD ramps of 0.1 us, 10 us and 1 ms            55.7 (ss_cold)                73.8    108 (ff_hot)                   uA    at least 2                              extracted core, schematic reference
Well bias VWELL              settled                                              0.325 (ss_hot)                0.382   0.407 (ss_cold_1v2)            V     at most 0.45                            extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
===========================  ===================================================  ============================  ======  =============================  ====  ======================================  =======================================================================================================

S22 is stated at tt only, and elsewhere it is above -10 dB at ss_cold (-9.18 dB), ss_hot (-8.95 dB),
ss_cold_1v2 (-9.18 dB) and ff_hot_passives_high (-9.43 dB).

Active power is stated at tt only, and elsewhere it is above 1 mW at ff_hot (1.2060 mW), sf_hot_1v2
(1.0001 mW) and fs_hot_1v2 (1.0342 mW).

Body-bias generator current is stated at tt only, and elsewhere it is above 3 uA at ff_hot (3.091 uA).

.. datasheet characteristics: end

The noise figure is referred to a 290 K source at every corner. It is an estimate from ngspice's
.noise, with the sequencer's enables tied to VDD, so it holds no noise or spurs from the running clock.
The gain in transient is the whole macro after a wake-up from PD with its sequencer, read from a
-40 dBm tone at 1.4 GHz into 50 ohm.

The specification states active power at typical only (1.1 V, 27 C). The note under the table names
every corner or crossing of the table where the macro draws more than 1.0 mW. Active power rises with
supply and temperature, so a chip that runs at 1.2 V and 70 C must budget for the highest of these
figures.

The specification's stability row takes Rollett K from 0.1 to 10 GHz, and our row stability_mu takes
mu over the same band. The rf testbench sweeps on to 20 GHz, and our row stability_wide holds the
lower of K and mu above 1 over the whole sweep. In these runs mu is lowest at 0.1 GHz, the bottom of
the sweep, in every mode and at every corner. There both ports are almost pure reflections and mu is
close to 1 whatever the margin, so our row mu_band also takes the lowest mu from 1 to 20 GHz, which
the table gives with its frequency.

Over fixed mismatch seeds at tt, the run gives:

.. datasheet mismatch: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. Each figure is taken over fixed mismatch seeds at tt.

=========================================  =======  =====  ========  =======  ============  =======================================================================================================
Parameter                                  Samples  Least  Greatest  Unit     Limit         Source
=========================================  =======  =====  ========  =======  ============  =======================================================================================================
S21                                        20       15.27  16.96     dB       at least 8    extracted core, extracted attenuator, schematic reference
Active power                               20       0.691  0.782     mW       at most 1     extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Well bias VWELL                            20       0.381  0.383     V        at most 0.45  extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Sequencer step offset from its clock edge  200      0.019  0.022     periods  at most 0.25  generated sequencer
=========================================  =======  =====  ========  =======  ============  =======================================================================================================

.. datasheet mismatch: end

The Mismatch record gives the rf and wakeup testbenches over 200 seeds at tt and 40 at ss_cold.

Frequency response
------------------

.. datasheet sparameters: begin

.. figure:: sparameters.png

   S21, S11 and S22 in high gain from 0.1 to 20 GHz at every corner between 50 ohm ports, from the rf
   testbench (extracted core, extracted attenuator, schematic reference). The dotted line marks 1.4 GHz.
   Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33
   UTC, which ended SIGNOFF PASS.

.. datasheet sparameters: end

.. datasheet noise_figure: begin

.. figure:: noise_figure.png

   Noise figure for a 290 K, 50 ohm source from 0.8 to 2.0 GHz at every corner, from ngspice's .noise in
   the rf testbench (extracted core, extracted attenuator, schematic reference). The dashed line is the
   specification's limit, and the dots give the noise figure at 1.4 GHz. Generated by
   ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC, which ended
   SIGNOFF PASS.

.. datasheet noise_figure: end

.. datasheet stability: begin

.. figure:: stability.png

   Rollett K and the Edwards and Sinsky mu factor in high gain from 0.1 to 20 GHz at every corner, from
   the rf testbench (extracted core, extracted attenuator, schematic reference). The shaded band, 0.1 to
   10 GHz, is that of the rows stability and stability_mu, and stability_wide takes the whole sweep. The
   macro is unconditionally stable where mu is above 1. Generated by ``scripts/datasheet.py`` from
   ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC, which ended SIGNOFF PASS.

.. datasheet stability: end

Modes
-----

LOW_GAIN and LOW_POWER select four modes. High gain at full power is the normal one, and every row
of the specification holds there.

====================  ========  =========  ==============================================================
Mode                  LOW_GAIN  LOW_POWER  What changes
====================  ========  =========  ==============================================================
high gain             0         0          nothing
low power             0         1          one of the reference's two IGB legs opens, so M1 runs at half
                                           its current
low gain              1         0          the attenuator's bypass switch opens and its T takes about 14 dB
low gain, low power   1         1          both
====================  ========  =========  ==============================================================

The low-power and low-gain modes have rows of our own in the sign-off, and the low-gain, low-power
mode has none. Its bench rf_both therefore does not run in ``signoff run``, and ``make both`` runs it
once at every corner as ``signoff sim signoff/cueban.toml rf_both --samples 0``, into
``build/signoff/cueban.sim.rf_both``. Its active power is the operating-point power of the analog
macro in that bench. It leaves out the sequencer, whose clock power is about 1 uW, while the
active power of the other modes is the whole macro's, awake with its clock running. The low-gain
power comes from the modes testbench, as the mean of the 0.5 us before PD rises, after LOW_GAIN has
risen with LOW_POWER low.

.. datasheet modes: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. The rf_both testbench's figures come from the ``signoff sim`` run of rf_both in
``build/signoff/cueban.sim.rf_both`` of 2026-12-25 03:48 UTC, at tt, ss_cold, ss_hot, ff_cold and ff_hot.
Min and Max are the extremes over the corners tt, ss_cold, ss_hot, ff_cold, ff_hot and, for the rf,
rf_lowgain, rf_lowpower, wakeup and wakeup_lowpower testbenches, the 8 crossings of the Crossings record,
from the ``make crossings`` runs in ``build/crossings``, which ended on 2026-12-25 between 03:42 and
05:34 UTC. Each is given with its corner or crossing, and Typ is the value at tt. Source gives the
netlists that the figure's testbench simulated.

===================  ======================  ==========================================================  ============================  ======  =============================  ====  ======================================  =======================================================================================================
Mode                 Parameter               Conditions                                                  Min                           Typ     Max                            Unit  Limit                                   Source
===================  ======================  ==========================================================  ============================  ======  =============================  ====  ======================================  =======================================================================================================
high gain            S21                     1.4 GHz, 50 ohm ports                                       13.85 (ss_cold)               16.08   17.27 (ff_hot)                 dB    at least 8                              extracted core, extracted attenuator, schematic reference
high gain            S11                     1.4 GHz                                                     -23.59 (sf_cold_1v0)          -21.38  -14.26 (ff_hot_passives_high)  dB    at most -8                              extracted core, extracted attenuator, schematic reference
high gain            S22                     1.4 GHz                                                     -22.86 (sf_cold_1v0)          -19.09  -8.95 (ss_hot)                 dB    at most -10 at tt, at most -8           extracted core, extracted attenuator, schematic reference
high gain            Noise figure            1.4 GHz, 290 K source, from .noise                          2.62 (ff_cold)                2.98    3.54 (ss_hot)                  dB    at most 5.5, at most 4 at tt (stretch)  extracted core, extracted attenuator, schematic reference
high gain            Lowest of K and mu      0.1 to 20 GHz                                               1.0001 (ff_cold)              1.0001  1.0001 (ss_cold)                     at least 1                              extracted core, extracted attenuator, schematic reference
high gain            Lowest mu               1 to 20 GHz                                                 1.0297 (ff_cold)              1.0336  1.0393 (ss_cold_passives_low)        at least 1                              extracted core, extracted attenuator, schematic reference
high gain            Frequency of lowest mu  1 to 20 GHz                                                 2.0 (ff_hot)                  8.5     9.1 (ff_cold)                  GHz                                           extracted core, extracted attenuator, schematic reference
high gain            Active power            awake, 4 MHz clock                                          0.5149 (ss_cold)              0.7539  1.2060 (ff_hot)                mW    at most 1 at tt                         extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
low power            S21                     1.4 GHz, 50 ohm ports                                       8.49 (ss_cold)                10.86   12.30 (ff_hot)                 dB    at least 8                              extracted core, extracted attenuator, schematic reference
low power            S11                     1.4 GHz                                                     -32.21 (sf_cold_1v0)          -27.09  -13.07 (ss_cold_passives_low)  dB    at most -8                              extracted core, extracted attenuator, schematic reference
low power            S22                     1.4 GHz                                                     -26.25 (sf_hot_1v2)           -21.69  -9.46 (ss_hot)                 dB                                            extracted core, extracted attenuator, schematic reference
low power            Noise figure            1.4 GHz, 290 K source, from .noise                          3.10 (ff_cold)                3.61    4.35 (ss_hot)                  dB    at most 5.5                             extracted core, extracted attenuator, schematic reference
low power            Lowest of K and mu      0.1 to 20 GHz                                               1.0001 (ff_cold)              1.0001  1.0001 (ss_cold)                     at least 1                              extracted core, extracted attenuator, schematic reference
low power            Lowest mu               1 to 20 GHz                                                 1.0234 (ss_cold_1v2)          1.0272  1.0333 (ff_hot_1v0)                  at least 1                              extracted core, extracted attenuator, schematic reference
low power            Frequency of lowest mu  1 to 20 GHz                                                 7.7 (fs_cold_1v0)             8.0     8.4 (ff_hot)                   GHz                                           extracted core, extracted attenuator, schematic reference
low power            Active power            awake, 4 MHz clock                                          0.2402 (ss_cold)              0.3530  0.5677 (ff_hot)                mW    at most 0.45 at tt                      extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
low gain             S21                     1.4 GHz, 50 ohm ports                                       0.79 (ss_cold)                2.24    3.70 (ff_hot)                  dB    at most 6, at least 0                   extracted core, extracted attenuator, schematic reference
low gain             S11                     1.4 GHz                                                     -25.80 (sf_cold_1v0)          -23.70  -18.67 (ss_hot)                dB    at most -8                              extracted core, extracted attenuator, schematic reference
low gain             S22                     1.4 GHz                                                     -12.89 (sf_cold_1v0)          -11.44  -9.03 (ss_hot)                 dB                                            extracted core, extracted attenuator, schematic reference
low gain             Noise figure            1.4 GHz, 290 K source, from .noise                          14.06 (ss_cold_passives_low)  15.50   16.54 (ff_hot_passives_high)   dB                                            extracted core, extracted attenuator, schematic reference
low gain             Lowest of K and mu      0.1 to 20 GHz                                               1.0001 (ff_cold)              1.0001  1.0001 (ss_cold)                     at least 1                              extracted core, extracted attenuator, schematic reference
low gain             Lowest mu               1 to 20 GHz                                                 1.0478 (ff_hot)               1.0563  1.0614 (ss_hot)                      at least 1                              extracted core, extracted attenuator, schematic reference
low gain             Frequency of lowest mu  1 to 20 GHz                                                 1.0 (ff_cold)                 4.3     4.5 (sf_hot_1v2)               GHz                                           extracted core, extracted attenuator, schematic reference
low gain             Active power            awake after LOW_GAIN rises, 4 MHz clock                     0.5149 (ss_cold)              0.7539  1.2060 (ff_hot)                mW    at most 0.8 at tt                       extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
low gain, low power  S21                     1.4 GHz, 50 ohm ports                                       -4.17 (ss_cold)               -2.40   -0.70 (ff_hot)                 dB                                            extracted core, extracted attenuator, schematic reference
low gain, low power  S11                     1.4 GHz                                                     -25.75 (tt)                   -25.75  -18.89 (ss_hot)                dB                                            extracted core, extracted attenuator, schematic reference
low gain, low power  S22                     1.4 GHz                                                     -15.09 (tt)                   -15.09  -9.87 (ss_hot)                 dB                                            extracted core, extracted attenuator, schematic reference
low gain, low power  Noise figure            1.4 GHz, 290 K source, from .noise                          15.54 (ss_cold)               16.10   16.61 (ff_hot)                 dB                                            extracted core, extracted attenuator, schematic reference
low gain, low power  Lowest of K and mu      0.1 to 20 GHz                                               1.0001 (ff_cold)              1.0001  1.0001 (ss_cold)                                                             extracted core, extracted attenuator, schematic reference
low gain, low power  Lowest mu               1 to 20 GHz                                                 1.0347 (ss_cold)              1.0454  1.0462 (ff_cold)                                                             extracted core, extracted attenuator, schematic reference
low gain, low power  Frequency of lowest mu  1 to 20 GHz                                                 1.0 (ff_cold)                 9.5     9.5 (tt)                       GHz                                           extracted core, extracted attenuator, schematic reference
low gain, low power  Active power            operating point of the analog macro, without the sequencer  0.2396 (ss_cold)              0.3520  0.5668 (ff_hot)                mW                                            extracted core, extracted attenuator, schematic reference
===================  ======================  ==========================================================  ============================  ======  =============================  ====  ======================================  =======================================================================================================

S22 in high gain is stated at tt only, and elsewhere it is above -10 dB at ss_cold (-9.18 dB), ss_hot
(-8.95 dB), ss_cold_1v2 (-9.18 dB) and ff_hot_passives_high (-9.43 dB).

Active power in high gain is stated at tt only, and elsewhere it is above 1 mW at ff_hot (1.2060 mW),
sf_hot_1v2 (1.0001 mW) and fs_hot_1v2 (1.0342 mW).

Active power in low power is stated at tt only, and elsewhere it is above 0.45 mW at ff_hot (0.5677 mW),
sf_hot_1v2 (0.4679 mW) and fs_hot_1v2 (0.4849 mW).

Active power in low gain is stated at tt only, and elsewhere it is above 0.8 mW at ff_cold (0.9346 mW)
and ff_hot (1.2060 mW).

.. datasheet modes: end

In low gain the attenuator's loss comes ahead of the amplifier, so the noise figure rises by about
that loss.

The figure below gives mu less 1 on a log scale in each mode, so that a margin of 1e-4 and one of 0.1
are told apart. Our rows mu_band, lowpower_mu_band and lowgain_mu_band hold the lowest mu from 1 to
20 GHz above 1, and the Modes table gives it with its frequency.

.. datasheet mu_modes: begin

.. figure:: mu_modes.png

   The Edwards and Sinsky mu factor less 1 in high gain, low power, low gain and low gain, low power from
   0.1 to 20 GHz at every corner, from the rf, rf_lowpower, rf_lowgain and rf_both testbenches (extracted
   core, extracted attenuator, schematic reference). The shaded band, 1 to 20 GHz, is that of the rows
   mu_band, lowpower_mu_band and lowgain_mu_band, and the dots mark each corner's lowest mu in it. The
   macro is unconditionally stable where mu is above 1. A value of mu less 1 below 1e-5, which takes in
   mu at or below 1, is drawn as a cross on the bottom edge. Generated by ``scripts/datasheet.py`` from
   ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC, which ended SIGNOFF PASS. The rf_both
   testbench's figures come from the ``signoff sim`` run of rf_both in
   ``build/signoff/cueban.sim.rf_both`` of 2026-12-25 03:48 UTC, at tt, ss_cold, ss_hot, ff_cold and
   ff_hot.

.. datasheet mu_modes: end

Compression
~~~~~~~~~~~

The low-gain mode is for signals strong enough to compress the amplifier in high gain. The
compression testbench drives single tones into six copies of the analog macro, two in low gain and
four in high gain.

.. datasheet compression: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. Each figure comes from single tones at 1.4 GHz from 50 ohm into 50 ohm on the
analog macro, read over whole periods from 20 to 30 ns, and each input level is the available power. The
1 dB point is interpolated between the tones of -30, -24, -20 and -16 dBm. Min and Max are the extremes
over the corners tt, ss_cold, ss_hot, ff_cold, ff_hot, and no crossing is included. Each is given with
its corner or crossing, and Typ is the value at tt. Source gives the netlists that the figure's testbench
simulated.

=========================================  ====================================  ===============  =====  ==============  ====  =========================  =========================================================
Parameter                                  Conditions                            Min              Typ    Max             Unit  Limit                      Source
=========================================  ====================================  ===============  =====  ==============  ====  =========================  =========================================================
Tone gain in high gain                     -30 dBm                               13.79 (ss_cold)  16.15  17.35 (ff_hot)  dB                               extracted core, extracted attenuator, schematic reference
Compression in high gain                   gain at -30 dBm less gain at -20 dBm  1.19 (tt)        1.19   1.90 (ff_hot)   dB                               extracted core, extracted attenuator, schematic reference
Input 1 dB compression point in high gain  gain 1 dB below its value at -30 dBm  -22.6 (ss_hot)   -20.6  -20.6 (tt)      dBm                              extracted core, extracted attenuator, schematic reference
Tone gain in low gain                      -30 dBm                               0.71 (ss_cold)   2.17   3.65 (ff_hot)   dB                               extracted core, extracted attenuator, schematic reference
Compression in low gain                    gain at -30 dBm less gain at -10 dBm  -0.16 (ff_cold)  -0.12  0.84 (ss_hot)   dB    at least -1 and at most 1  extracted core, extracted attenuator, schematic reference
=========================================  ====================================  ===============  =====  ==============  ====  =========================  =========================================================

.. datasheet compression: end

The 1 dB point is referred to the tone gain at -30 dBm rather than to S21. A negative compression is
a gain that rises with the level.

Mode changes
~~~~~~~~~~~~

A pin change is loaded on the third rising clock edge after it, or on the fourth when it comes within
a few ns of an edge. The load lowers READY, and READY rises eleven edges after it, 3.25 to 3.75 us
after the change at 4 MHz. REF_EN and BIAS_EN stay high through a mode change. A mode asked for while
PD is high is loaded on the edge that raises BIAS_EN, so the wake-up settles straight into it.

The modes testbench wakes the whole macro in high gain with PD falling 1 ns after a rising clock
edge. It then raises LOW_POWER at 5.115 us, lowers it at 9.115 us and raises LOW_GAIN at 13.115 us,
each 10 ns before a rising edge, the phase that loads a change soonest and so leaves the least time
before READY. PD rises at 17 us, LOW_POWER rises while PD is high, and PD falls again 1 ns after a
rising edge at 18.125 us.

.. datasheet mode_changes: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. Settling runs from the pin's change, or from PD's fall, until the input
device's drain current is within 2% and VWELL within 10 mV of final. Min and Max are the extremes over
the corners tt, ss_cold, ss_hot, ff_cold, ff_hot, and no crossing is included. Each is given with its
corner or crossing, and Typ is the value at tt. Source gives the netlists that the figure's testbench
simulated.

============================================  ==================================================================================  ===============  =====  ==============  ====  ===========  =======================================================================================================
Parameter                                     Conditions                                                                          Min              Typ    Max             Unit  Limit        Source
============================================  ==================================================================================  ===============  =====  ==============  ====  ===========  =======================================================================================================
Settling after LOW_POWER rises                awake in high gain, pin 10 ns before a rising edge                                  1.37 (ff_hot)    1.59   1.83 (ss_cold)  us                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Settling after LOW_POWER falls                awake in low power, pin 10 ns before a rising edge                                  1.30 (ff_cold)   1.50   1.95 (ss_cold)  us                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Settling after LOW_GAIN rises                 awake in high gain, pin 10 ns before a rising edge                                  0.00 (ss_cold)   0.51   0.51 (ff_cold)  us                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Settling after a wake-up into low power       LOW_POWER raised while PD is high, PD falling 1 ns after a rising edge              2.10 (ff_cold)   2.41   2.73 (ss_cold)  us                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Longest settling                              of the four above                                                                   2.10 (ff_cold)   2.41   2.73 (ss_cold)  us    at most 4    extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
READY after settling, LOW_POWER rises         READY's rise less settling                                                          1452 (ss_cold)   1675   1895 (ff_hot)   ns                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
READY after settling, LOW_POWER falls         READY's rise less settling                                                          1561 (ss_hot)    1768   1961 (ff_cold)  ns                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
READY after settling, LOW_GAIN rises          READY's rise less settling                                                          2747 (ff_cold)   2749   3285 (ss_cold)  ns                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
READY after settling, wake-up into low power  READY's rise less settling                                                          1041 (ss_hot)    1345   1647 (ff_cold)  ns                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Least READY after settling                    of the four above                                                                   1041 (ss_hot)    1345   1647 (ff_cold)  ns    at least 0   extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Highest READY after a change                  from 100 ns after the fourth rising edge after it until the edge that raises READY  0.035 (ss_cold)  0.058  0.068 (ss_hot)  mV    at most 100  extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
============================================  ==================================================================================  ===============  =====  ==============  ====  ===========  =======================================================================================================

.. datasheet mode_changes: end

A settling time of 0 means that the drain current and VWELL stayed within their bands through the
change.

Model and linearity
-------------------

``model/cueban_lna.va`` is a Verilog-A two-port of the macro in high gain for system simulation
(README, Model). The model bench takes its parameters at each corner from block runs of the
transistors with the extracted core and attenuator, never from S-parameters, and judges it on S21 at
1.4 GHz against the transistors' .sp run.

.. datasheet model: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. The model bench makes the model's parameters afresh at each corner. Min and Max
are the extremes over the corners tt, ss_cold, ss_hot, ff_cold, ff_hot, and no crossing is included. Each
is given with its corner or crossing, and Typ is the value at tt. Source gives the netlists that the
figure's testbench simulated.

=========================  ==========================================  ===============  =====  ===============  ====  ======================  =========================================================================================
Parameter                  Conditions                                  Min              Typ    Max              Unit  Limit                   Source
=========================  ==========================================  ===============  =====  ===============  ====  ======================  =========================================================================================
S21 of the model           1.4 GHz, 50 ohm ports                       13.76 (ss_cold)  16.00  17.20 (ff_hot)   dB    at least 8              model, with parameters from the extracted core, extracted attenuator, schematic reference
Model against transistors  S21 at 1.4 GHz                              0.042 (ff_cold)  0.085  0.090 (ss_cold)  dB    at most 1               model, with parameters from the extracted core, extracted attenuator, schematic reference
IIP3 of the model          tones of -40 dBm each at 1400 and 1401 MHz  -8.8 (ff_cold)   -8.2   6.7 (ss_cold)    dBm   at least -15 (stretch)  model, with parameters from the extracted core, extracted attenuator, schematic reference
=========================  ==========================================  ===============  =====  ===============  ====  ======================  =========================================================================================

.. datasheet model: end

The model's cubic term is fitted to the single-tone gain, so its IIP3 is not the macro's two-tone IIP3.
At ss_cold the transistors' two-tone IIP3 is far below the model's, so the model's IIP3 must not be
read as the macro's there. The model's IIP3 comes from a two-tone run of the model. The transistors'
own two-tone run is too long for CI, so ``make linearity`` runs it at tt with the same tones and writes
``doc/linearity.rst``. Its runs of 2026-12-24 04:52 UTC gave an IIP3 of -11.9 dBm from the transistors
and -10.6 dBm from the model. They came before the attenuator was drawn into the macro and Ld became
26.4 nH, and have not been repeated since, so they do not describe the macro of the tables above.

.. figure:: two_tone.png

   Output around 1.4 GHz for two tones of -40 dBm each at 1400 and 1401 MHz at tt, the transistors
   (extracted core, schematic reference) beside the model, from ``make linearity`` of 2026-12-24 04:52
   UTC, before the attenuator and the present Ld.

Wake-up and sequencer timing
----------------------------

When PD falls, the sequencer counts rising clock edges from the release of its reset, which a two-flop
synchroniser gives on the second rising edge after PD falls.

====  =========================  ==========================  ==========================================
Step  Clock edges after release  Latest time after PD falls  Action
====  =========================  ==========================  ==========================================
0     0                          0.50 us                     REF_EN rises
1     2                          1.00 us                     BIAS_EN rises, GAIN_SEL and POWER_SEL load
                                                             the mode pins
2     13                         3.75 us                     READY rises
====  =========================  ==========================  ==========================================

READY therefore rises on the fifteenth rising edge after PD falls, 3.50 to 3.75 us after it at
4 MHz. PD raised during a wake-up returns the sequencer to reset at once, and the
next fall starts the count again.

.. datasheet timing: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. PD falls 1 ns after a rising clock edge, the latest phase. Min and Max are the
extremes over the corners tt, ss_cold, ss_hot, ff_cold, ff_hot and, for the sleep and wakeup testbenches,
the 8 crossings of the Crossings record, from the ``make crossings`` runs in ``build/crossings``, which
ended on 2026-12-25 between 03:42 and 05:34 UTC. Each is given with its corner or crossing, and Typ is
the value at tt. Source gives the netlists that the figure's testbench simulated.

=======================================  ==============================================================  ============================  ======  ============================  ====  ===========  =======================================================================================================
Parameter                                Conditions                                                      Min                           Typ     Max                           Unit  Limit        Source
=======================================  ==============================================================  ============================  ======  ============================  ====  ===========  =======================================================================================================
Settling after PD falls                  drain current within 2%, VWELL within 10 mV                     1.99 (ss_cold_passives_low)   2.44    2.89 (ff_hot_passives_high)   us    at most 4    extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Gate settling                            drain current within 2% of final                                1.99 (ss_cold_passives_low)   2.44    2.89 (ff_hot_passives_high)   us                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
VWELL settling                           within 10 mV of final                                           1.18 (ff_hot)                 1.31    1.43 (ss_cold)                us                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
READY delay                              PD falling 1 ns after a rising CLK edge                         3.750 (ff_hot_passives_high)  3.752   3.774 (ss_cold_passives_low)  us                 extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
READY after settling                     READY delay less settling                                       856 (ff_hot_passives_high)    1314    1783 (ss_cold_passives_low)   ns    at least 0   extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Settling after an interrupted wake-up    from the second fall of PD, raised 1 us into the first wake-up  2.14 (ff_hot)                 2.44    2.75 (ss_cold)                us    at most 4    extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Highest READY in an interrupted wake-up  until the second fall of PD                                     0.038 (ss_cold)               0.44    1.5 (ff_cold)                 mV    at most 100  extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
Highest READY in power-up and sleep      VDD ramp of 2 us with PD high                                   0.0071 (ff_hot_1v0)           0.0092  0.017 (ss_cold)               mV    at most 100  extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer
=======================================  ==============================================================  ============================  ======  ============================  ====  ===========  =======================================================================================================

.. datasheet timing: end

The settling time is the later of two lines. The gate settling line is the time until the input
device's drain current stays within 2% of final. Rbig (two res_high_po segments of 32.3 kohm) sets it
as it charges Cdc of 3.0 pF and the gate capacitance (Design review, case 4). The VWELL settling line
is the time until the well stays within 10 mV of final. The body-bias divider's Thevenin resistance of
196 kohm into the well's capacitance sets it, rather than the well's own forward junction, which would
take about 10 us (Design review, case 2). Both lines are measured from PD falling, and BIAS_EN rises
about 1.0 us after PD in this late clock phase.

.. datasheet wakeup: begin

.. figure:: wakeup.png

   Wake-up at ss_cold (1.0 V, 0 C) with PD falling 1 ns after a rising clock edge, from the wakeup
   testbench (extracted core, extracted attenuator, schematic reference, schematic supply filter,
   generated sequencer). The input device's drain current is within 2% of final and VWELL within 10 mV of
   final 2.75 us after PD falls (dashed), and READY rises at 3.77 us (dotted). PD is drawn in grey.
   Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33
   UTC, which ended SIGNOFF PASS.

.. datasheet wakeup: end

The figures above come from the whole macro at the five corners. The sequencer testbench, which runs
the sequencer alone with its macro loads, sits in the sign-off at tt only, over 200 mismatch seeds.
``make latency`` runs it once more at the slow corner as ``signoff sim signoff/cueban.toml sequencer
--corner ss_cold --samples 0``, into ``build/signoff/cueban.sim.sequencer``. It wakes the sequencer
twice, with LOW_GAIN high in both wake-ups and LOW_POWER high in the second only.

.. datasheet latency: begin

Generated by ``scripts/datasheet.py`` from the ``signoff sim`` run of sequencer in
``build/signoff/cueban.sim.sequencer`` of 2026-12-25 05:39 UTC, at ss_cold. The sequencer testbench runs
the generated sequencer alone with its macro loads, from an ideal supply without the macro's supply
filter, at ss_cold (1.0 V, 0 C), and in the late-phase wake-up PD falls 1.0 ns after a rising clock edge
and in the early-phase wake-up PD falls 11.0 ns before one. Edge counts the rising clock edges after PD
falls, and the delay runs from that edge to the output's first rise, all read at half the supply. READY
first rises on rising edge 15 after PD falls in both wake-ups, 3.78 us after PD falls in the late-phase
one and 3.54 us in the early-phase one. In the late-phase wake-up LOW_POWER rises 125.0 ns after rising
edge 14, and POWER_SEL follows on edge 17, 37.5 ns after it. READY rises on edge 15, 31.8 ns after it and
falls on edge 17, 21.4 ns after it, 0.65 us after LOW_POWER rose. In the macro, behind its supply filter,
every output comes later after its edge than the table gives.

=========  ===============  =====================  ================  ======================
Output     Late phase edge  Late phase delay (ns)  Early phase edge  Early phase delay (ns)
=========  ===============  =====================  ================  ======================
REF_EN     2                23.4                   2                 23.1
BIAS_EN    4                19.4                   4                 19.4
READY      15               31.8                   15                32.0
GAIN_SEL   4                20.4                   4                 20.4
POWER_SEL  17               37.5                   4                 37.9
=========  ===============  =====================  ================  ======================

.. datasheet latency: end

Wake-up latency at the slow corner: the run holds no fall of PD closer to a rising edge than the
early-phase one, 11 ns before it at half the supply, and there the edge counts hold. A fall less than
about 10 ns before an edge (not run here) can be taken one edge later, and every step then comes one
edge later too, so READY rises on edge 15 or 16 after PD falls. The bound of at most 16 periods and 33
ns, 4.03 us, at ss_cold and 1.0 V is the sequencer's alone, on its ideal supply.

The sequencer goes through the kit's stock OpenROAD flow for sky130hd (``flow/``), and every
transistor testbench simulates the flow's final netlist with its clock tree and port buffers.

.. datasheet flow: begin

Generated by ``scripts/datasheet.py`` from ``signoff run signoff/cueban.toml`` of 2026-12-25 06:33 UTC,
which ended SIGNOFF PASS. The flow bench reads the stock flow's route report and times its final netlist
with its parasitics in OpenSTA, one Liberty at a time.

=================  ========================================  =====  ====  ==========
Parameter          Conditions                                Value  Unit  Limit
=================  ========================================  =====  ====  ==========
Route violations   after detailed routing                    0            at most 0
Worst setup slack  ss_n40C_1v28 and ff_n40C_1v95, 5% derate  0.691  ns    at least 0
Worst hold slack   ss_n40C_1v28 and ff_n40C_1v95, 5% derate  0.285  ns    at least 0
=================  ========================================  =====  ====  ==========

.. datasheet flow: end

The kit's sky130_fd_sc_hd Liberty files stop at 1.28 V at the slow end (ss_n40C_1v28), so the
sequencer's operation at 1.0 V rests on the transistor-level wake-up, interrupt and sequencer
testbenches above, not on the timing of the flow.

Area and layout
---------------

.. datasheet area: begin

Generated by ``scripts/datasheet.py`` from the GDS of each drawn cell as extracted in ``signoff run
signoff/cueban.toml`` of 2026-12-25 06:33 UTC, which ended SIGNOFF PASS. The drawn core ``cueban_core``
is 101.1 um wide and 102.0 um high, 10,310 um² in all. The drawn attenuator ``cueban_attenuator`` is 49.6
um wide and 62.0 um high, 3,076 um² in all.

.. datasheet area: end

The sequencer is placed and routed by the flow in a die of 40 um by 40 um (``flow/config.mk``).

.. figure:: layout.png

   The drawn core ``cueban_core``, plotted by ``make plot`` from the GDS that ``layout/cueban_core.py``
   writes.

.. figure:: attenuator_layout.png

   The drawn attenuator ``cueban_attenuator``, plotted by ``make plot`` from the GDS that
   ``layout/cueban_attenuator.py`` writes.

What the chip provides
----------------------

Every testbench carries 100 fF of pad on each RF pin and 1 nH bonds on VDD and VSS, as in the package
model above. The chip provides the ESD protection, whose capacitance beyond that model is not in any
testbench, so the input and output match must be checked again with it.

The chip also provides the three coils. Every figure above was simulated with each coil as an
inductance in series with the loss that gives a Q of 15 at 1.4 GHz.

=====  =================  ==========  ============  ===========
Coil   Between            Inductance  Q at 1.4 GHz  Series loss
=====  =================  ==========  ============  ===========
Lg     LGA and G          40 nH       15            23.5 ohm
Ls     S and VSS          1.1 nH      15            0.65 ohm
Ld     VDD and D          21.5 nH     15            12.6 ohm
=====  =================  ==========  ============  ===========

A coil of lower Q raises the noise figure, mostly through Lg, and lowers S21 through Ld. Lg and Ls
set the input match with the core's Cex, and Ld with Cout sets the output match, so a coil that differs
from these values moves the match away from 1.4 GHz.
