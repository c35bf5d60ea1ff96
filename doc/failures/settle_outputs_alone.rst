..
   ----------------------------------------------------------------------------
   settle_outputs_alone.rst    outputs settled while the OTA inputs climbed
   ----------------------------------------------------------------------------

Outputs settled while the OTA inputs climbed
============================================

**Seen.** With the settling rows judged on pre_out and OUT alone, within
5 mV of their final values (the design review of the drawn core, finding
D4), the power-up run at slow (``signoff sim signoff/lenbandtrim.toml
settle --corner slow --samples 0``, commit c8db462, preamp extracted) read
both outputs inside the band 5.5 ms after the VDD ramp. Both OTA inputs
were then still at 55 mV and climbed to vcm (0.85 V) only after 1.32 s:
118 mV at 0.11 s, 365 mV at 0.51 s, 691 mV at 1.01 s. The row passed at
2 s only because the figure is counted from the switch to the trimmed code
at the earliest, and the inputs reached vcm during the 2 s at code 0.

**Cause.** From discharged nodes both inputs start near ground, and each
stack carries its saturated current: the reference stack from vcm to inp,
the signal stack from pre_out to inn. The loop holds inn at inp, so both
inputs climb together, and it sets pre_out where the signal stack carries
the reference stack's current; with matched stacks at the same gate voltage
that is pre_out = vcm. pre_out, and OUT behind it, thus sit at their final
values while the inputs, and the stacks' gate drive, are far from their
design point. A channel whose inputs were still climbing at the switch
would pass on its outputs and then climb at about 2.5 mV/s at the trimmed
code (finding C4 of the review of the first cut).

**Fix.** The settle bench judges pre_out, OUT and both OTA inputs, each
within 5 mV of its final value (the operating point at the trimmed code),
no sooner than the switch to the trimmed code. This asks more than either
criterion alone; the limits (10 s) are unchanged. The bench prints the
outputs alone, the inputs alone and the former criterion (inputs within
5 mV of vcm) as notes.
