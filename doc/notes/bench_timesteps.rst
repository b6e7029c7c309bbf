Bench time steps
================

- The main bench first left the step to the truncation-error control once the tone started. It
  reached 0.19 of a period in the last 100 cycles, too coarse for the gain fit, which asks for at
  most 1/8. A transient tolerance of 1 (trtol) brings it to 0.10 of a period without a maximum
  step, so the wake-up before READY still runs coarse.
- With the trapezoidal rule, the probed leg currents of the startup bench rang by about 10% for
  microseconds after the start-up kick. The startup and bodybias benches use Gear integration.
