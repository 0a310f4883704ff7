Hand analysis
=============

Design
------

``runtap.analysis.fir`` holds the filter's hand analysis after Chapter 4 of "A FIR Filter Embedded Millimeter-wave
Front-end for High Frequency Selectivity" (sections 4.1 and 4.2, Appendix B). It covers the N-tap response, the
lossless delay line with its tap loads, and the tap noise model. All quantities are in SI units, and the tap delay
is one period at f0 (θ = 2π), so the taps add at f0 and the low-side null lies at (N − 1)/N · f0, 105 GHz for
N = 4 and f0 = 140 GHz.

.. list-table::
   :header-rows: 1

   * - function
     - dissertation
     - result
   * - ``fir_response``
     - equation (4.1)
     - H(f) for any N
   * - ``nulls``, ``image_null``
     - section 4.1
     - the nulls k/N · f0 and the low-side null
   * - ``constant_line``, ``scaled_line``, ``solve_line``
     - Fig. 4-4, Fig. 4-6, equations (4.3) to (4.6)
     - tap voltages per volt of source EMF and the impedances at both ends of each section
   * - ``filter_gain``, ``transducer_gain``, ``null_row``
     - equations (4.2) and (4.9), Fig. 4-5
     - gain with ideal W-amps of power gain Gmax and lossless combiners
   * - ``input_match``, ``output_match``
     - Fig. 4-9(b)
     - L_in, C_in for an input of M·Z0 and L_out, C_out for a conjugate match
   * - ``tap_noise``
     - equations (4.10) to (4.23)
     - the noise densities at each tap and each C_be, the correlation C, V_n,out and NF

Taps and sections are counted from the source, as the filter's pins are (tap 1 joins rf_in). The dissertation counts
from the termination, so its V4 of equation (4.6) is tap 1 here, and its section L1 of Fig. 4-4 is section 3.

Delay line
----------

``solve_line`` carries voltage and current from the far end to the source through the ABCD matrix of each lossless
section, adding each tap's load. The constant-Z0 line has sections of Z0, taps loaded by M·Z0, a termination of Z0
and a source of M·Z0/(M + N). The scaled line has sections of Z0/k (k counted from the far end), taps loaded by Z0,
no termination and a source of Z0/N. At f0 every section is one wavelength, so all taps carry half the EMF on both
lines. At the null every section of the constant-Z0 line is three quarters of a wavelength and transforms its load,
so the tap voltages differ in magnitude and equal weights leave a finite null (Fig. 4-5). The scaled line keeps equal
magnitudes at every frequency.

The solved tap voltages at the null equal equations (4.3) to (4.6) to 1e-9 for M = 1, 3, 4, 5, 6 and 7, and the section
impedances equal Fig. 4-4(b), at f0 and at the null. ``filter_gain`` at f0 equals equation (4.2). These are the
tests in ``tests/test_analysis.py``.

Fig. 4-5(b) is recomputed from a lossless line with ideal W-amps of 10 dB and lossless combiners. The gain G_T
agrees within 0.05 dB. The null depth agrees at M = 1 (−2.24 against −2.3 dB), but the recomputed null is deeper
than the printed one for larger M, by 1.4 dB at M = 3, 2.6 dB at M = 5 and 3.6 dB at M = 7, the largest
difference. The attenuation differs by the same amounts. The dissertation does not give the W-amp model of that
simulation, and the cause of the difference was not found. Equations (4.3) to (4.6) give the recomputed values, so
the difference lies between the dissertation's own equations and its Fig. 4-5(b).

Noise model
-----------

The W-amp is the model of Fig. 4-9(b) and Fig. B-1(b): a shunt L_in at the tap, a series C_in to the base, the
base resistance r_b and C_be, a transconductance g_m into R_o and C_o, and a shunt L_out with a series C_out to the
combiner. The noise sources are the termination's 4kTZ0, each r_b's 4kTr_b and each collector's 2qI_c. R_o, the
matching elements and the combiners are noiseless.

At f0 every section is one wavelength, so all taps are one node, and the model is exact there for ideal elements.
The termination noise reaches each tap as 4kTZ0 · (M/(2(M + N)))² (equation 4.11) and each C_be through the input
network (4.12). Each r_b drives its own C_be through Z_b + Z_m (4.13) and the other taps through the line impedance
Z_T (4.16). The two paths are fully correlated, so C has unit magnitude and carries their phase (4.20). The output
noise (4.19, 4.22) assumes a conjugate-matched output, and NF follows from (4.21) and (4.23).

The available gain of the model is Gmax = g_m² R_o/(4 r_b ω² C_be²), because the lossless input network delivers all
input power to r_b. It does not depend on L_in, C_in, L_out or C_out, and it is unchanged when n units scale g_m,
R_o, r_b and C_be together. This is the hand form of finding 17 of the revised plan's review.

Temperatures are 290 K. Appendix B takes V_n,Z0 at 290 K (0.89 nV/√Hz) but V_n,rb at 300 K (0.81 nV/√Hz), which
makes its r_b noise voltages about 1.7% high. Three printed values were read with care. Equation (B.6) prints
0.56 nV for V_n,be(Z0), but (B.2) gives 0.056 nV and only 0.056 nV reproduces the printed 2.68 nV. Equation (B.4)
prints 2.29e-11 V, which the text beside it gives as 22.9 pV. C_out is 7.7 fF in Fig. B-1(b), while an exact
conjugate match gives 7.58 fF (``output_match``). The reference case's L_in and C_in are the exact match to
M·Z0 = 300 Ω (134 pH and 14.3 fF), and for the scaled line to 80 Ω (91 pH and 65.9 fF against the printed 65 fF).

Reference case
--------------

The reference case is the ideal filter of Appendix B. Its inputs are held in ``runtap.analysis.reference`` and the
dissertation's printed results in ``tests/fixtures/dissertation_chapter4.toml``.

.. list-table::
   :header-rows: 1

   * - parameter
     - constant-Z0 line
     - scaled-Z0 line
   * - lines
     - 50 Ω, θ = 2π at 140 GHz
     - 26.7, 40 and 80 Ω from the source, θ = 2π at 140 GHz
   * - source, termination
     - 30 Ω, 50 Ω
     - 20 Ω, none
   * - taps N, loading M
     - 4, 6
     - 4, loads of 80 Ω
   * - L_in, C_in
     - 134 pH, 14.3 fF
     - 91 pH, 65 fF
   * - r_b, C_be, g_m
     - 40 Ω, 50 fF, 70 mS
     - the same
   * - R_o, C_o, L_out, C_out
     - 500 Ω, 15 fF, 59 pH, 7.7 fF
     - the same
   * - collector current
     - 3 mA
     - the same

The same filters are written as ngspice decks by ``runtap.analysis.reference`` (``benches/reference/noise_constant.sp`` and
``noise_scaled.sp``). The deck takes its source resistance and section impedances as the dissertation gives them,
not from the hand model's formulas. The lines are ideal lossless T elements, each W-amp is the model above, and the combiners are
Wilkinsons of ideal λ/4 lines of 70.7 Ω with a noiseless 100 Ω resistor. Noiseless resistors carry ``noisy=0``.
ngspice has no shot noise source for .noise, so the collector's 2qI_c is the short-circuit noise current of a
resistor 2kT/(qI_c) (16.66 Ω at 3 mA), copied into the collector by a noiseless current-controlled current source.
The decks run .noise at 140 GHz at 290 K and read each source's contribution at the taps, at C_be of tap 1 and at the
output. C is taken from an .ac run with a source in series with r_b of tap 1. V_n,out is the output noise without
the source resistor's share, and NF the ratio of the total output noise to that share.

``tests/test_reference.py`` requires ngspice and the hand model to agree within 10% on V_n,out and on the
termination noise at every tap, for both lines, and within 1% on V_n,be(Z0), V_n,be(1), V_n,be(2) and each
output contribution, 0.01 on C and 0.05 dB on NF. Planted changes of the deck show that the comparison catches a
halved shot-noise resistor, a termination of twice Z0 and swapped output-network elements.

Results
-------

The tables below are written by ``make reference``, which runs ``python -m runtap.analysis.reference decks benches/reference``
and ``python -m runtap.analysis.reference report tests/fixtures/dissertation_chapter4.toml benches/reference build/reference
doc/hand_analysis_tables.rst`` with ngspice-45. ``tests/test_reference.py`` fails when the committed tables differ
from a fresh run.

.. include:: hand_analysis_tables.rst

The hand model reproduces every figure that Appendix B prints within 3%. ngspice agrees with the hand model within
0.3% on every noise density and within 0.02 dB on NF at 140 GHz, because the model is exact at f0 for these ideal
elements. The largest of these differences is 0.21% on the scaled line's V_n,be(2). The printed L_in and C_in make each
W-amp's input 80.45 Ω where the model takes 80 Ω, and with that input in Z_T the hand value is 56.71 pV/√Hz, as
ngspice gives (a one-off calculation, not kept as a test). The largest differences
between the hand model and Appendix B are 2.2% on the scaled line's r_b share of the output noise (1.58 against
1.62e-18 V²/Hz), 2.2% on its V_n,be(1) (0.284 against 0.29 nV/√Hz) and 1.2% on V_n,rb, all within the appendix's
rounding and its 300 K for r_b. NF is 10.89 dB for the constant-Z0 line and 7.63 dB for the scaled line, against
10.9 and 7.6 dB in section 4.2.2.

Limitations
-----------

The noise model holds at f0 only, where every tap is one node. It is not evaluated at the null or across the band,
and it has no line or combiner loss. The W-amp model is the dissertation's effective small-signal model, not the
kit's npn13G2, so its figures are a proof of the analysis and not a prediction for the filter. The filter's own
noise figure comes from the noise bench with the kit's devices.
