kT/C sizing
===========

A sampling capacitor C holds a noise charge whose voltage is sqrt(kT/C) rms. We size it so that this noise is a quarter of an LSB, with LSB = span / 2^bits::

    LSB / 4 = sqrt(kT / C), so C = 16 kT / LSB^2

``isecap.sizing`` computes this with k = 1.380649e-23 J/K. For 16 bits over 1 V at 300 K it gives 284.6 pF, which must be within 1 % of the 285 pF of "Switched-capacitor circuits", section 13. ``sizing.compare`` holds a value against a reference within a relative tolerance, and ``isecap ktc`` prints that comparison when it is given the case of section 13.

Oversampling
------------

The sampled noise is white over 0 to fs/2. With an oversampling ratio OSR the signal band is fs / (2 OSR), and the filter that follows keeps only that band, so the in-band noise power is kT / (C OSR). Setting it equal to (LSB/4)^2 gives::

    C = 16 kT / (LSB^2 OSR)

C therefore scales by 1/OSR, and OSR 2 needs 142.3 pF.

"Switched-capacitor circuits", section 14 scales C by 1/sqrt(OSR) instead, which gives 201 pF for OSR 2. That capacitor leaves the in-band noise at (LSB/4) / OSR^(1/4), so it is larger than needed but never too small. ``sizing.oversampled`` returns both values and the command prints them on adjacent lines, the claimed one first.

Command
-------

``isecap ktc`` takes either ``--bits`` with ``--span`` (V) or ``--cap`` with one or more capacitors, and always ``--temp`` (K). ``--osr`` goes with ``--bits``. Capacitors are given in farads or with a SPICE suffix (f, p, n, u). Bits must be a whole number from 1 to 64, every other value must be positive and finite, and OSR must be at least 1. Bad input gives one line on stderr and exit status 2.

The figures below were printed by ``isecap ktc`` on commit 5cab306.

.. list-table::
   :header-rows: 1

   * - Arguments
     - Printed figures
   * - ``--bits 16 --span 1 --temp 300``
     - capacitance = 284.6 pF, reference = 285 pF (section 13), error = -0.13 %, check = pass
   * - ``--bits 16 --span 1 --temp 300 --osr 2``
     - claimed = 201.3 pF (C / sqrt(OSR), section 14), derived = 142.3 pF (C / OSR)
   * - ``--cap 1p --temp 358``
     - sqrt(kT/C) at 1 pF = 70.3 uV
   * - ``--cap 1p 3p --temp 300``
     - sqrt(kT/C) at 1 pF = 64.36 uV, at 3 pF = 37.16 uV

The last row gives the sampling noise of C1 and the auto-zero noise of C3 in the integrator before their gains are applied.
