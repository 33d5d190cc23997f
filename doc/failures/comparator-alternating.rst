Alternating decisions in one mismatch sample at ss_cold
=======================================================

In the CI offset run, 89 of the 90 mismatch samples gave one threshold between 1.1 and 5.0 mV. In ss_cold sample
8, the decisions of comparator A alternate between high and low on every other clock period from about +3 mV
upward, while comparator B of the same sample trips cleanly near +1.2 mV. A decision then depends on the one
before it, which points to an auto-zero that does not fully settle from a decided state in that sample at ss_cold,
where the first stage is slowest. The offset script rejects a decision that falls while the input rises, so the
row has no figure for that sample and stands in ``signoff/pending``. The cause is not yet confirmed by a saved
waveform of the inner nodes, and the fix is not built.
