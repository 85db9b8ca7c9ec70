Real-number model
=================

rtl/model/kouretainram_model.sv models the macro at its pins. The sequencer is the product's own
RTL (rtl/sequencer.sv with the kit's cell models), so the sleep entry, the staged wake and ready
follow the logic that is built. The array is a 16 by 16 memory written at an accepted write edge.
The read path is a sum of real-valued delays, each a parameter with its unit:

.. code-block:: text

   split_mv  = min(SPLIT_RATE_MV_PER_NS * (SENSE_NS - WORDLINE_NS), VDD_MV / 2)
   resolve   = RESOLVE_NS + RESOLVE_TAU_NS * ln(SPLIT_REF_MV / split_mv)
   driver    = DRIVER_NS + DRIVER_NS_PER_FF * LOAD_FF
   access_ns = SENSE_NS + resolve + driver

The read word appears on dout access_ns after the clk edge and is held until the next read. The
model holds dout low while iso is high, from iso rising at the sleep entry until it falls in the
wake. The transistors do not: after iso rises at the sleep entry, and during the wake before
ready, the sense amplifier's output latch can be set and drive dout high (design note "dout
pulse at wake, crossing half supply at sf", and the project overview "kouretainram", section
"Blocks", for the sleep entry), so dout is valid only while ready is high.

Misuse gives X on dout: a read or write at an edge where ready is low (before ready after reset or
wake, during sleep entry and in sleep), an unknown address or control at an accepted edge, and a
split below SPLIT_MIN_MV. The edge that samples sleep still has ready high, and its access
completes in the Drain step, as in the transistors, so that edge is not misuse.

Parameters
----------

The model bench (scripts/model_bench.py, the command bench model) fits every parameter at the
corner of the sign-off run from block simulations through the corner's header and netlists, then
runs the model on the access bench's sequence in Icarus and compares its access time with the
whole macro's on the extracted column in the same run (access_error_pct, row model_access).

The source's defaults are the fit at tt (1.2 V, 27 C), with 10 fF on each dout, and the table
gives them: the values that the model bench printed at tt in the CI run of 2026-12-28 on commit
e801080, on the extracted column (model 2.1100 ns against 2.1102 ns for the whole macro). They
agree with the whole macro there (model_access). At another
corner or load, the parameters are that corner's fit, which the model bench prints at the corner
of its run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Block simulation
     - At tt
   * - WORDLINE_NS
     - ns
     - periphery with one extracted column, the other 15 columns as their pin loads: clk pin to
       the selected wordline at half supply, the latest of the three access reads
     - 1.41061
   * - SENSE_NS
     - ns
     - the same run: clk pin to sae at half supply
     - 1.7211
   * - SPLIT_RATE_MV_PER_NS
     - mV/ns
     - one extracted column with the macro's wordline driver and sae buffer: the bitline split at
       sae for two wordline-to-sae spacings, interpolated to the periphery's spacing
     - 2888.18
   * - RESOLVE_NS, RESOLVE_TAU_NS
     - ns
     - the same column: sae to the latch's output at the two splits, referred to SPLIT_REF_MV
     - 0.414907, 0.0689898
   * - DRIVER_NS, DRIVER_NS_PER_FF
     - ns, ns/fF
     - the same column: latch output to dout with the bench's load and with 20 fF more
     - 0.0833195, 0.00142075
   * - LOAD_FF
     - fF
     - the access bench's load capacitor on each dout
     - 10
   * - SPLIT_REF_MV
     - mV
     - none: the split to which the latch time is referred
     - 100
   * - SPLIT_MIN_MV
     - mV
     - six times the largest sense offset sigma that the specification allows (8 mV)
     - 48
   * - VDD_MV
     - mV
     - the corner's supply
     - 1200

SOFT_CYCLES and MAIN_CYCLES are the sequencer's cycle counts, not fitted; their defaults, 2 and 1,
are the macro's.

The pin loads of a column (wordline, sae, pre_n, wen, iso, din) come from bench/model_loads.sp,
which steps each pin through 50 ohm and takes the charge over the swing. The column reads a stored
one and then a stored zero, and the model takes the slower of the two directions, because the
access bench reports the slowest bit.

The periphery run holds the vddp droop of one column and lumped loads. The whole macro draws the
precharge current of all 16 columns through the header, so vddp sags further there and the model
reads a little fast.
