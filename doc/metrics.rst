Key metrics
===========

``model/metrics.py`` computes the figures of merit of a population of desfuse keys. Each function
takes numpy arrays (or nested lists) of 0 and 1 with one response a row, shape (instances, 64); a
single response may be given as shape (64,). A mask bit of 1 marks a bit that the sequencer
masked, as on KEY_MASK. The definitions follow A Low Bit Instability CMOS PUF Based on Current
Mirrors and WTA Cells, Section 4.1 (inter- and intra-HD) and Section 4.2 (uniqueness, uniformity and
bit aliasing, equations 5 to 7). Every measure is returned in percent.

.. code-block:: python

   import metrics

   print(metrics.inter_hd(keys, masks))        # near 50 for unrelated instances
   print(metrics.masked_fraction(masks))

Measures
--------

A masked bit is left out. A distance between two responses counts only the bits kept in both and
is normalised by their number, so a pair that keeps 48 bits in common and differs in 12 of them is
at 25%. Means are taken over responses or pairs, each weighted alike, whatever number of bits it
keeps.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Function
     - Measure
     - Ideal
   * - ``inter_hd(keys, masks)``
     - Mean Hamming distance over every pair of instances (uniqueness, equation 5)
     - 50
   * - ``intra_hd(reference, reference_mask, repeats, repeat_masks)``
     - Mean Hamming distance of repeated responses of one instance from its reference response
     - 0
   * - ``uniformity(keys, masks)``
     - Mean fraction of ones among the kept bits of a response (equation 6)
     - 50
   * - ``bit_aliasing(keys, masks)``
     - At each of the 64 bit positions, the fraction of instances that keep a 1 there (equation 7);
       an array of 64 values
     - 50 at every position
   * - ``masked_fraction(masks)``
     - Fraction of masked bits over every response
     - 0

Pairs, repeats and responses that keep no bit in common are left out of the mean. If nothing is
left, the function raises ``ValueError``. A bit position that every instance masks has a bit
aliasing of ``nan``.

Every function raises ``ValueError`` on input that is empty, ragged, not 0 and 1 (2, 0.5, ``nan``,
strings), of other than one or two dimensions, or whose keys and masks differ in shape. ``inter_hd``
needs two instances at least, and ``intra_hd`` exactly one reference response of the repeats'
width. Pairwise distances are matrix products, so 2,000 instances take well under a second.

Randomness tests
----------------

``nist_sp800_22(keys, masks)`` concatenates the kept bits of every response, instance by instance
and from bit 0 to bit 63 (``kept_stream``), and runs the NIST SP 800-22 battery of the nistrng
package on that stream. It returns one row a test:

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - ``test``
     - name of the test in nistrng
   * - ``bits``
     - length of the stream
   * - ``eligible``
     - whether the stream is long enough for the test
   * - ``p_value``
     - mean p-value of the test, ``nan`` when it is not eligible
   * - ``passed``
     - the test's verdict at its significance level, ``None`` when it is not eligible

A test that is not eligible did not run and is not a pass. Maurer's universal test needs 387,840
bits, and the linear complexity and overlapping template tests about 1,000,000, which is over 6,000
and 16,000 full keys. The runs test is eligible only when the fraction of ones lies within
2/sqrt(n) of one half.

The random excursion and random excursion variant tests of nistrng 1.2.3 do not follow SP 800-22.
The first counts a cycle that visits a state five times or more in every bin of that state, and
the second compares its test statistic, not the statistic's complementary error function, with
the significance level; its ``p_value`` is the mean of those statistics and can exceed 1. Both
failed on 103,000 bits of numpy's PCG64 generator, the first with each of seeds 0 to 5 and the
second with seeds 0, 1 and 4 (nistrng 1.2.3 on this machine, by the lines below). Their verdicts
are printed as nistrng gives them and do not judge the keys; the datasheet says so beside its
table.

.. code-block:: python

   import numpy as np
   from nistrng import SP800_22R1A_BATTERY
   for seed in range(6):
       bits = np.random.default_rng(seed).integers(0, 2, 103000).astype(np.int8)
       for name in ("random_excursion", "random_excursion_variant"):
           result, _ = SP800_22R1A_BATTERY[name].run(bits.copy())
           print(seed, name, result.passed, round(result.score, 4))
