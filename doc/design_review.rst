Design review
=============

The architecture ("gamlay architecture") was read twice before the blocks it describes were built, by
readers who worked failing cases through it. This table carries the cases forward, each with its fix
and the test or run that must show it. A part that is not built yet carries its case as a rule, and its
row in ``signoff/pending`` says so until the part and its test exist. The nine findings of the first
reading are not entered here yet.

Second reading
--------------

Cases 1 and 4 were checked by the test and the run that they name, and each one held. The inductor
model, which carries them, is built. Cases 2 and 3 rest on the hand calculations in their own text, and
no run checks them yet, because the parts that carry them (the LNA's own extraction and the LDO) are not
built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 130 pH base stub drawn as a one-turn loop of 6 um TopMetal2 has about 160 um of wire by the
       strip formula, 0.2 nH/mm x 0.16 mm x (ln(320/9) + 0.5) = 130 pH. As an octagon of 20 um sides
       the modified Wheeler expression gives 94.7 pH, so the base match would resonate about 17% high
       while every S-parameter row still passes on the same model. The kit deck also extracts a stub and
       a coil of equal w, s, d and nr_r as the same device.
     - high
     - Stubs take the loop expression of the coils, so each w, s, d and nr_r has one inductance. A drawn
       130 pH stub is checked against a Neumann integral over its own segments.
     - ``test_a_drawn_stub_at_dc_against_neumann`` in ``tests/test_inductor_model.py``. Over the read-back
       centre line of stub_130ph (246.12 um) with TopMetal2's 3 um thickness, Neumann gives 147.4 pH
       against the model's 140.6 pH at DC, within the test's 5%. The stub of 202.83 um that the cell was
       on the older coil model stays as a listed miss, 114.2 against 107.6 pH. The model follows gamlay's
       partial-element solve ("Inductors and stubs", Checks on the model).
   * - 2
     - The extracted netlist holds devices, coil models and wiring capacitance only. A 50 um TopMetal2
       lead of 6 um width is 0.2 nH/mm x 0.05 mm x (ln(100/9) + 0.5) = 29 pH, 12% of a 235 pH collector
       feed, which moves that stage's peak down about 6%. By the droop figures of "gamlay architecture"
       (The LNA) a 5% shift goes past the 3 dB limit. A lead in series with the 40 pH Le or in a CB
       bypass path changes S11 and mu, while the rows judge a netlist without it.
     - high
     - Each RF lead, emitter return and CB bypass path enters the LNA's netlist as series L and R from
       its drawn geometry, in its coil's model or as a recognised inductor device.
     - Not built yet. The LNA's own extraction carries it. Its row ``rx60:pex`` left
       ``signoff/pending`` while the LNA is judged on its schematic alone, and returns with the layout.
   * - 3
     - At code 15 the three stages draw 6 + 4 + 3 = 13 mA before bias, and a reference current that
       rises with temperature takes that to about 16 mA at 85 C. The LDO's line, PSRR and load benches
       stop at 10 mA, so an LDO that drops out at vin = 2.5 V, slow and hot, passes every row while the
       LNA, whose benches set vdd directly, sees less than its 1.71 V.
     - medium
     - The LDO is sized for the LNA's greatest hot current with margin. The locked rows stay, and line,
       PSRR and load-step runs are added at that current with the LNA's supply decoupling attached.
     - Not built yet. The LDO carries it (``gamlay:ldo``).
   * - 4
     - A resistor whose value follows ``hertz`` is noiseless in ngspice 45 unless it has ``noisy=1``.
       In ``tests/cases/hertz_resistor_noise.spice`` a 10 ohm resistor into 50 ohm gives 3.72e-10 V/rtHz
       as a plain resistor and with ``noisy=1``, but 1.52e-10 V/rtHz (the load's noise alone) without it.
       Run before any ``.ac``, ``.noise`` also takes ``hertz`` as 0, and the same resistor reads 1e-3 ohm
       (1.82e-14 V/rtHz). "gamlay architecture" (The LNA) budgets the input coil's loss at about
       0.6 dB of the LNA's noise figure, and a loss written this way would drop it from the figure.
     - high
     - The series loss of the inductor model is built from ordinary resistors, so it is noisy and does not
       depend on the last analysis. A test holds a drawn inductor's simulated noise at 60 GHz to 4kTR of
       its series resistance at 27 and 85 C.
     - ``test_the_coils_noise_is_4ktr_of_its_resistance`` in ``tests/test_inductor_model.py``, at 27 and
       85 C. The run named in the case is ngspice 45 on the case deck, printed with ``ngspice -b``.
