Design review
=============

Second review of the architecture
---------------------------------

These cases were found by reading the architecture and the specification, with nothing simulated. The first was then worked through in Magic and with signoff on trial drawings (studies/split_drain). The second concerns the startup bench, which is not written yet, and was held against the locked startup row only.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The split-drain finger is two 2.00 um channels with 0.27 um of field oxide between them. A field steers electrons inside each channel but none can cross the notch, so each half keeps its current and the quad has no first-order field response. DRC, LVS and the drift row still pass, because the benches inject the response through the behavioural field source.
     - Serious, still open
     - None found in this kit. A shared channel with a drain notch was drawn in four shapes (notch into the channel with and without a poly stub, narrow and wide) and a T-shaped channel in a fifth. KLayout's deck passes all five. Magic's full rules refuse every one, poly.7 and poly.8 where the notch crosses the drain edge of the gate and poly.11 for the bend, and Magic extracts each as one device between the two drains with the source dropped. We keep the two-channel finger, say in the README that its field response is carried by the bench model only, and keep the case as a listed miss.
     - ``split-shared-channel`` in tests/tiles.test, listed in tests/misses. The five shapes are in studies/split_drain (see its README).
   * - The startup row has only an upper bound of 5 %. A bench that prints (I - Idc) / Idc gives -100 % for a generator that never starts, which meets a lone maximum, and a single 10 us ramp can start through displacement current on vbp where a 10 ms ramp would not.
     - Serious, not built yet
     - The startup bench must print the largest absolute error over a 10 us and a 10 ms supply ramp, and fail its run when the DC bias current is below 2 uA. The rule stands in the reason of the bench's pending row until the bench is written.
     - ``todo:bench:startup`` in signoff/pending.
