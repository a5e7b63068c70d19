Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each fault below was worked
through a concrete case, and the plan was changed before any circuit was drawn. Cases R1 to R9 come from the
first review and C1 to C5 from a second reading of the plan. The last column names the bench or run in this
project that covers the case. A case marked open is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Branch currents exceed the output's (integ1 A side 3.2 times x3, integ2 2.1 times at 17 MHz), so full
       scale and dynamic range fall.
     - Blocking
     - Node scaling. Core currents are x1/1.25, x2/2 and x3, and every integrator takes its inputs at half
       scale, so no core branch peaks above 1.04 x3 and no A side above 2.0 x3 in the passband.
       C1, C2 and C3 are 1.265, 0.994 and 1.012 times Gm/wc. These ratios come from the ideal ladder equations.
     - ``thd`` prints THD of a full-scale tone at 0.93 of the ripple edge in both ranges and the peak
       current of each core and A-side branch. Rows ``dr_20m``, ``dr_5m``, ``power``.
   * - R2
     - Parasitics at node B add about 14 % of C as fixed capacitance, and the span falls short of 30 %.
     - Serious
     - Bank values are totals at B. The fixed part to VSSA is 0.126 C less an estimate of the parasitics,
       units are 0.0225 C, and the RANGE copies leave node B through a top-plate switch in the 20 MHz range.
     - ``trim`` prints span and the fixed share (fc16 over fc0). Rows ``span_20m``, ``span_5m``. The extracted
       integ2 is not drawn yet (open).
   * - R3
     - A five-step search can stop a whole unit off the target.
     - Serious
     - A sixth run keeps the nearer of the final code and the next code up.
     - ``trim`` prints the code and the cutoff at its neighbours. ``tests/test_trim.py`` has a table where
       truncating and rounding pick different codes.
   * - R4
     - Ripple moves about 0.18 dB for each 1 % of the cancellation gain T, and mismatch moves T.
     - Serious
     - The B diode pair is 7 % narrower than the feedback pair, which offsets the drain conductances at B.
       Switch time constants are under 0.05 ns (0.2 ns for the RANGE switches, which are on only in the 5 MHz
       range).
     - ``stab`` prints T of each integrator. Rows ``ripple_20m``, ``ripple_20m_mm``.
   * - R5
     - The output stage's pole moves the cutoff and was left out of the model.
     - Serious
     - itov has its own amplifier with Cf across Rf, and its loop is shown in AC.
     - ``stab`` prints ``tia_pm_deg`` and ``tia_bw_mhz``. The model is not built yet (open).
   * - R6
     - A fully-on thick-oxide switch can show negative thermal noise, so .noise reads low.
     - Serious
     - The noise bench lists the integrated contribution of every bank switch and poly resistor and fails
       when one is negative, zero or undefined.
     - ``noise`` at every corner.
   * - R7
     - The planned runs exceed the CPU budget.
     - Serious
     - Searches use two single-frequency AC points. Start-up is one transient.
     - ``.ci/run`` prints its wall time. The README lists the CPU time of each bench.
   * - R8
     - With fast resistors at ss and -40 C the follower leaves saturation.
     - Serious
     - The locked ss_cold corner has fast passives. Integrator devices sit near gm/ID 12. The follower and
       its replica both have their drains on VDDA.
     - ``stab`` prints VDDA minus the follower gate. Rows ``fc_20m`` and ``psrr_20m`` at ss_cold.
   * - R9
     - With DVDD absent the EN shifter keeps its power-up state.
     - Serious
     - The shifter's output is taken from a node that a PMOS with its gate on DVDD holds high while DVDD is
       absent, so ENH is 0 by construction.
     - ``startup`` prints the VDDA current with DVDD at 0, at every corner and in ``startup_mm``.
   * - C1
     - The RANGE switches at node B couple VDDA ripple into the ladder in the 5 MHz range.
     - Serious
     - Each top-plate switch gate is driven through 200 kOhm of rhigh and 8 pF of cap_cmim (about 100 kHz).
     - Rows ``psrr_5m`` and ``psrr_20m``.
   * - C2
     - Banks tied only to VSSA turn VINT ripple into signal.
     - Serious
     - Half of each bank's fixed part returns to VINT, the PMOS share of the core gm.
     - Rows ``psrr_20m``, ``psrr_5m``, ``ripple_5m``.
   * - C3
     - Dynamic range is taken from .noise with a full-scale sine that the filter may not deliver.
     - Serious
     - The noise bench runs full-scale transients at 1 MHz and at 0.93 of the ripple edge in each range and
       fails its figure when either is more than 0.5 dB off the small-signal gain.
     - Rows ``dr_20m``, ``dr_5m``.
   * - C4
     - No bench runs at the ends of the input common-mode range.
     - Serious
     - ``func``, ``psrr`` and ``thd`` run at 1.2 V and 1.6 V and report the worse figure.
     - Rows ``func``, ``psrr_20m``, ``psrr_5m``, ``thd``.
   * - C5
     - itov's stability is judged only with the ADC capacitor connected.
     - Serious
     - ``stab`` measures the loop with 1 pF and with wire only and reports the lower margin.
     - Row ``tia_pm``.
