Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the plan. The
table keeps each finding with its failing case, how severe it was, what we changed, and the test or run that
covers it now. Findings whose part is not built yet name the step that will cover them, and stand on
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - O1
     - gm read in the Av run is gm ro/(ro + Z) on cs and capacitive noise on the source follower.
     - high
     - gm has its own AC run of the same sample, with the drain shorted for AC by a 1 F capacitor switched in
       with ``alter``.
     - ``tests/test_bench.py``: the shorted run's gm equals the DC slope within 1%, and Av equals gm times
       Rout at every load. The source follower comes with the next step.
   * - O2
     - A plain Pelgrom law misses nfet_01v8 at W = 0.65 by 21%, because the kit scales its threshold term with
       W and L.
     - high
     - The law takes its shape from the kit's own ``delvto`` expression and fits one factor, and every geometry that
       the cells use is fitted directly.
     - ``tests/test_law.py``: with a factor of 1 the law gives 55.4, 32.8, 32.2 and 20.4 mV at L = 0.15, where a
       plain law fitted at 0.42 and 1 misses 0.65 by +20.8%. The held-out width's goals in
       ``signoff/release.toml`` measure the law against signoff's Monte Carlo.
   * - O3
     - Dropping the pair factor of root two changed no prediction, so the planted fault was not caught.
     - high
     - Single sigmas are fitted without the conversion. The OTA's stand-in draws each matched pair's difference at
       the pair sigma through the conversion, so the offset goes through it one way, and the OTA offset of signoff's
       DC Monte Carlo judges it with a 10% goal.
     - ``tests/test_card.py`` checks the factor. The faults ``pair_difference_sigma`` and
       ``pair_difference_sigma_ota`` must fail the own pair row and the own ota5 offset row, and
       ``tests/test_faults.py`` shows the patch moving the predicted offset sigma by 1/sqrt(2).
   * - O4
     - CI was costed at 6.8 s a signoff sample.
     - high
     - Measured instead. A signoff sample of the first six-transistor cs deck took 0.37 s of CPU. The deck of
       every bench (27 transistors, three AC runs and the OTA's operating point) took 0.56 s (561 s of CPU for 1000
       samples of the nfet_01v8 1/0.15 deck of commit c2f2759), so 1000 samples are about 10 minutes of CPU. CI runs
       one such deck, and ``signoff/release.toml`` holds the others.
     - ``signoff sim`` of 1000 samples of the nfet_01v8 1/0.15 deck, and the CI run, in ``reports/devices.md``.
   * - O5
     - At 55 mV of threshold sigma and gm/Id of 10 to 15, gm and Rout are far from Gaussian, and a perfect
       stand-in fails 10% on 15 to 50% of figures.
     - high
     - Each bench is biased so that (gm/Id) times the kit's sigma is 0.2 (or gm/Id is 15 per volt where that comes
       first), and the report gives a bootstrap band for every reference SD. Predictions use 4000 samples since the
       decks of every bench (finding C1).
     - ``tests/test_bench.py`` checks the bias at 0.2 within 0.01, and the gm/Id cap. The bands are in
       ``reports/devices.md``.
   * - L1
     - Playback read ``delvto`` with the polarity's sign, so the slope fell below 0.8 on nor3_2.
     - high
     - Minus (``delvto`` less its nominal value) for both polarities, read by one ``show m : delvto`` in the
       project's own 200-sample Monte Carlo of the kit's mismatch section, whose instance names it knows. The
       conversion (``swems/cell/playback.py``) shares no code with the propagation. The fit's paired draws use the
       same rule, finding C-R6.
     - ``tests/test_cell_playback.py``: the conversion on hand values, and by a second simulation (+10 mV of
       ``delvto`` on one pfet_01v8_hvt of nor3_2 against a -10 mV gate source with its drain share, within 5%); a
       slope just outside each limit, a sample without one transistor's draw. The release playback of nor3_2 and
       einvp_1 gives slopes of 0.88 to 1.06 (``reports/cells.md``), and the fault ``nmos_pmos_signs_swapped``
       turns einvp_1 TE to Z rise below 0.8 (``tests/test_faults.py``).
   * - L2
     - A fit accepted at 8% fails an independent 10% gate with probability 0.26.
     - medium
     - A card entry needs every fitted and predicted figure within 3.5% of the own reference.
     - ``tests/test_fit_rules.py`` just past 3% and 3.5%. The fits of both flavours in ``reports/devices.md``.
   * - L3
     - With two widths in a bin, holding one out leaves one, and the held-out goal has no figure.
     - medium
     - A flavour needs three fitted widths in a bin for a law, or it refuses new geometries.
     - ``tests/test_law.py``: a bin with two law widths and a length with one entry are refused, and so is a width
       just outside the fitted range.
   * - B1
     - 273 signoff rows of 1000 samples were 26 h of CPU.
     - high
     - Every bench of a geometry sits in one deck, so a sample is one run. CI runs a fixed sample, nfet_01v8
       at 1/0.15 so far.
     - The CI run of ``signoff/swems.toml``.
   * - B2
     - The cell validation Monte Carlo had no budget (12,600 runs for signoff and as many for playback).
     - high
     - Playback at one point an arc, and a fixed CI sample of arcs.
     - CI runs nor3_2 A to Y, whose tables and 200-sample validation fit its CPU (``reports/cells.md``). Playback
       and the later cells are pending ``review:B2``.
   * - B3
     - The 200-sample SD's own 9.8% band left about 5% of the 15% cell gate for the device fit.
     - high
     - Stage two reaches 3% at the cell geometries.
     - ``tests/test_fit_rules.py`` (3% just past the limit for a cell geometry), and the fits of both flavours in
       ``reports/devices.md``.
   * - B4
     - The evaluation count left out the first guess and the bisection, and lmfit's default step was lost in
       the printed digits.
     - medium
     - One cap of 60 evaluations over both stages, a finite difference step of 1%, and chunks of at most 100
       transistors.
     - ``tests/test_fit.py`` (cap at 60, stage two moves), ``tests/test_reference.py`` (chunk limit).
   * - B5
     - Memory of the largest chunk.
     - none
     - A chunk of 100 transistors with mismatch on takes about 0.12 GB, so eight workers fit in 24 GB.
     - Measured with ``/usr/bin/time -v`` on one reference chunk of nfet_01v8.
   * - K1
     - A stand-in draw below the kit's minimum length has no bin, and ngspice stops with "could not find a
       valid modelname".
     - high
     - The run-time model file lowers ``lmin`` of the shortest bin by 30 nm, and sigma_l is bounded at 5.6
       sigma inside it (finding C6).
     - ``tests/test_model_file.py``: identical numbers to the full library, unchanged currents at and above
       0.15 um, a smooth drain current through the old edge.
   * - R1
     - CI judged the committed card and never ran the fit, so a landing that broke ``swems fit`` (say, a gate
       sigma too large by root two) kept passing on the old card.
     - high
     - ``make test`` refits the CI sample into ``build/``, signoff's command benches read that card, and a
       ``[[rebuilt]]`` entry holds the committed card equal to the built one.
     - Every CI run: ``make ci-fit`` then ``signoff run signoff/swems.toml`` (checks rebuilt, spec, goals).
   * - R2
     - In the common-gate gm run nothing grounds the source for AC, so the source follows the gate and the
       drain current is close to zero. With nfet_01v8 at 1/0.15 and 26.6 uA, gm read 1.3e-8 S against
       2.6e-4 S on the cs bench.
     - high
     - The cg gm run must also short the source to AC ground with 1 F. With it, gm is 2.56e-4 S, 1.6% under
       the cs bench because the source sits at 0.31 V. The cg bench is not built yet.
     - ``tests/test_review_cases.py`` (probe decks in ``tests/cases/review/``), pending ``bench:cg``.
   * - R3
     - The NMOS and PMOS sign swap was to be planted on nor3_2 Y rise. There the two signs do differ
       (-0.002 and +0.039 ps/mV for the NMOS and PMOS on A), but the NMOS term is so small that a swap moves
       the playback slope by well under 1%, so the fault would pass.
     - high
     - Plant it on einvp_1 TE to Z rise, where the enable inverter's NMOS and the output PMOS give -0.055 and
       +0.056 ps/mV. Cell propagation is not built yet.
     - ``tests/test_review_cases.py``, pending ``fault:nmos_pmos_signs_swapped``.

Review of the first slice's changes
-----------------------------------

Building the first slice changed the plan in a few places: the faults are caught by binding rows of an own
check instead of goals (signoff's ``[[fault]]`` takes no goal as its catching check), CI refits its sample,
the predicted loads must meet the same 3.5% acceptance, the fit's gate draws are paired with the reference's
own ``delvto``, and sigma_id may enter when a predicted load misses. One fresh reviewer, who had only the
requirements, the plan and a list of these changes, worked cases through them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - C1
     - The CI sample's CPU grows with every bench and geometry. At 20,000 prediction samples, a full deck of
       about 27 transistors would need over an hour of CPU for its predictions alone.
     - high
     - The predictions for signoff take 4000 samples (1.1% sampling error of an SD, beside the 2.2% of signoff's
       1000-sample Monte Carlo), and CI runs one deck of every bench, nfet_01v8 at 1/0.15.
     - The CI run time in ``README.md`` and ``reports/devices.md``.
   * - C2
     - ``[[rebuilt]]`` can't hold a card that names its run by a hash or a time.
     - medium
     - Already avoided: the card names the command and its seeds, and holds no time or hash.
     - The ``rebuilt`` check of every CI run.
   * - C3
     - The pair fault had no catcher once goals could not catch faults.
     - high
     - The own check prints the card's pair sigma, through the pair conversion, against the standard deviation
       of ``delvto`` differences of sample pairs in the own reference, and a binding row holds it within 10%.
       The fault ``pair_difference_sigma`` moves it by -29%.
     - ``signoff/swems.toml`` fault ``pair_difference_sigma``. The OTA offset goal still comes later.
   * - C4
     - The reference half of ``seed_reused`` never ran in signoff, because the check reads the reference
       that the fit wrote before.
     - medium
     - A second fault entry plants the same patch and runs a 200-sample reference, which must refuse the
       repeated chunks.
     - Fault ``seed_reused_reference``, and ``tests/test_faults.py``.
   * - C5
     - sigma_id was tried only above 5% for fitted figures, so a fitted figure at 4.2% was neither helped nor
       accepted.
     - medium
     - sigma_id is tried when any fitted or predicted figure is over the 3.5% acceptance. The card records
       which figure triggered it, and the report says that the predicted loads took part in that choice.
     - ``tests/test_fit.py``.
   * - C6
     - With sigma_l at the 4.5 sigma bound, one of 120,000 prediction draws falls below the widened bin with
       probability 0.33, and ngspice stops.
     - medium
     - sigma_l is bounded at 5.6 sigma inside the bin (under 1% at 540,000 draws), and a draw below the bin
       is refused with its sample number before any run.
     - ``tests/test_fit.py`` for the bound.
   * - C7
     - A source that starts at zero has no slope, so least squares never moves it.
     - low
     - Every source starts above zero (sigma_vgs at the kit's sigma, sigma_id at 1%). special_nfet_01v8, whose
       ``delvto`` is zero, comes later.
     - Pending ``flavour:special_nfet_01v8``.
   * - C8
     - About 63 cell validation points at 5% sampling error each miss 15% somewhere 16% of the time with a
       perfect surrogate.
     - medium
     - Cells come later. The brief allows one measured wider bound for a class of arcs.
     - Pending ``review:B2``.
   * - C9
     - The validation and playback budget rows imply 21 and 50 arcs.
     - low
     - Cells come later, and the arcs will be counted then.
     - Pending ``review:B2``.

Second round: the cell-level plan
---------------------------------

One fresh reviewer read the requirements and the plan after the device method landed and worked cases through
its cell-level part. Findings whose part is not built yet stand on ``signoff/pending`` until their step lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - C-R1
     - nor3_2 Y fall at 10 ps and 92.5 fF drives X7 and X8 at VGS = 1.8 V, where a sigma_id of 2.3% fitted at
       the bench bias (and invisible there) would put that share of the delay sigma 11% to 23% high.
     - high
     - Every geometry that a cell uses has a switching set, fitted to the kit's drain-current SD at twenty biases,
       VGS = VDS = 1.8 V among them (g12d12s0), and accepted only where each bias is within 3.5% of its own
       1000-sample reference. It has no sigma_id. The cells read the switching set alone (findings F-R6 to F-R9).
     - The ten switching fits in ``reports/devices.md``, ``tests/test_switching.py``, and the switching rows of
       ``signoff/swems.toml`` and ``signoff/release.toml``. nor3_2 Y fall, which rests on X7 and X8 near VGS = 1.8 V,
       is validated at three points an arc in ``reports/cells.md``.
   * - C-R2
     - With several geometries in ``cards/nfet_01v8.toml``, CI's refit of one geometry wrote a one-table file,
       so ``[[rebuilt]]`` failed on every landing and the cell rows found no entry for the other geometries.
     - high
     - ``make ci-fit`` copies the committed card into ``build/cards/`` and the fit writes only its own geometry
       into that copy, under a file lock. The other entries are read and written back unchanged.
     - ``tests/test_card.py::test_refit_into_a_copy_rewrites_only_its_own_geometry`` (a card of two
       geometries), and the ``rebuilt`` check of every CI run.
   * - C-R3
     - einvp_1 Z tables indexed by the deck capacitor count Z's own three-state capacitance twice in OpenSTA,
       about +23% on TE to Z rise.
     - high
     - Index by total net load, with the deck capacitor the index less Z's capacitance with the driver off,
       measured as charge over swing with TE low (1.41 fF on the kit's netlist, which has no wiring; the kit's
       Liberty gives 1.93 fF). The first load, 2.426 fF, leaves about 1 fF of capacitor, and a load at or under
       the pin's own capacitance is refused. ``swems cell`` writes the capacitance to
       ``BUILD/cells/CELL/pins.json`` for the Liberty.
     - ``tests/test_cell_three_state.py``: the deck capacitor on each side of the pin capacitance, and the
       capacitance against a second simulation (a 1 uA current into the disabled Z, 0.4% apart). The OpenSTA
       timing of einvp_1 driving inv_1 against ngspice comes with the Liberty (pending ``review:C-R3``).
   * - C-R4
     - dfxtp_1 has no DC function, and its clock-to-Q copy starts from whatever state the operating point
       found, so a one-sigma keeper step can leave Q still.
     - medium
     - A transient vector run checks the function, and the measured edge follows one that stores the
       opposite value. Comes with the dfxtp_1 step.
     - Pending ``review:C-R4``.
   * - C-R5
     - special_nfet_01v8 keeps ``delvto`` at zero, so its fit could not be paired with the reference draws.
     - medium
     - Pair through each reference instance's operating-point threshold shift. Comes with that flavour.
     - Pending ``review:C-R5``.
   * - C-R6
     - pfet_01v8_hvt carries ``delvto`` = -14.0 mV in the nominal ``tt`` section at 1/0.15, one mismatch
       sigma, so minus ``delvto`` over sigma put every paired draw one sigma off.
     - high
     - The fit's paired draw is minus (``delvto`` less its nominal value), with the nominal value read by an
       ``op`` run of the same instance on the nominal section. nfet_01v8 reads 0 there, so its card is
       unchanged. Playback takes the same rule when it is built.
     - ``tests/test_nominal_delvto.py`` (the pfet_01v8_hvt draws' mean within three standard errors of zero),
       and for playback ``tests/test_cell_playback.py`` (the nominal run reads -14.0 mV on X6, a pfet_01v8_hvt of
       nor3_2).

Review of the bench changes
---------------------------

Building every bench for nfet_01v8 and pfet_01v8_hvt changed the plan in thirteen places: the OTA's mirror and
current, a gm/Id cap on the bench bias, the sf and cg bias, tight solver tolerances, a stage two in variances from a
linear start, benches that leave the fit and the card when they miss, sigma_id entering above 5%, 4000 prediction
samples, the OTA outside the fit, the pair draw of the OTA, a split own check, the law's held-out width and the CI
sample. One fresh reviewer, who had only the requirements, the plan and a list of these changes, worked cases through
them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - D-R1
     - A pfet_01v8_hvt OTA mirrored by nfet_01v8 at 1/0.15 runs the mirror at 0.86 uA, 31 times under its bench
       current and close to weak inversion. The mirror's mismatch then sets the branch split with an SD of 0.6 to
       0.7 in the exponent, Rout gets a heavy tail, and a perfect stand-in fails the 10% gate in 8 to 20% of seeds.
     - high
     - The mirror depends on the flavour: pfet_01v8_hvt is mirrored by the long nfet_01v8 at 1/0.5, whose
       (gm/Id) sigma stays under 0.2 at the OTA's current. nfet_01v8 keeps pfet_01v8_hvt at 1/0.15, which runs at its
       own bench current.
     - ``tests/test_bench.py`` (every OTA device in saturation for both flavours), and the release run.
   * - D-R2
     - sf and cg run at a fixed current, so the kit's ``delvto`` moves their figures only through second-order
       terms (0.07% of the value). The paired stand-in misses them by +45% to +215% on nfet_01v8 at 1/0.15, and
       sigma_id makes it worse.
     - high
     - None in this step. The requirements name the source follower with an ideal current-source load and the
       common gate on an ideal current source, so the benches stay. They leave the fit and the card, and each
       geometry's sf and cg stand in ``signoff/pending`` by name with their SD error. A resistor-fed variant, whose
       current moves at first order, is the proposed addition.
     - ``tests/test_fit_rules.py`` (a bench that misses leaves the card), and the pending rows.
   * - D-R3
     - A figure between the acceptance (3% or 3.5%) and the 5% at which sigma_id may enter is neither helped nor
       accepted, so its bench leaves the card.
     - medium
     - None. The 5% entry is the requirement of this step, because a sigma_id fitted at the bench bias can be a large
       share of a cell transistor's spread at the on-state bias (finding C-R1). Such benches are listed by name with
       their errors.
     - ``tests/test_fit_rules.py`` (entry at 5.01%, none at 4.99%).
   * - D-R4
     - The held-out width 0.64 of nfet_01v8 lies next to the fitted 0.65, where the kit's sigma differs by 1.9%, so
       a law of the wrong shape (plain 1/sqrt(W)) would pass there while it misses 0.42 by 26% and 1 by 31%.
     - medium
     - nfet_01v8 holds out a fitted 0.84/0.15, in the middle of its widest gap, and keeps 0.42, 0.64, 0.65 and 1
       in its law. pfet_01v8_hvt keeps 0.64, between 0.42 and 0.75. The report gives the law's residual at every
       fitted width.
     - ``tests/test_law.py``, and the law goals of ``signoff/release.toml``.

The first review led to a further change, a drain share of the stand-in device that follows its gate source (card
field ``id_per_vgs``), because on nfet_01v8 at 0.42/0.15 a gate source at the kit's own sigma gave only 65% of the
kit's gm SD. With it the fit starts from a first guess of that coupling, stops at the first point within 1%, and the
cs fit benches never leave a fit. A second fresh reviewer, with the requirements, the plan and the list of changes,
worked cases through these.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - E-R1
     - The coupling is fitted at one bias a geometry. Its values in the 300-sample probe fits that the review was
       given, 0.199 /V at 1/0.15 (VGS 0.834 V) and 0.397 /V at 0.42/0.15 (1.092 V), differ enough that a coupling which grows with VGS would need about 0.9 /V at
       the cells' on-state bias, where the cs figures of 0.42/0.15 allow only 0.33 to 0.46 /V.
     - medium
     - One coupling does not serve both biases (finding F-R6), so the cells take a switching set whose share
       follows the bias (finding F-R7), and the bench set keeps its own coupling for the benches.
     - The bench set's column of each switching table in ``reports/devices.md``.
   * - E-R2
     - The plan places a cell transistor's drain source only where the card has sigma_id, which is zero in these
       entries, so a one-sigma gate step would move no drain share and the on-current sigma would fall to 72 to 88% of
       the card's.
     - medium
     - The cells take the switching set, whose drain share follows the gate draw as a function of the device's bias
       (finding F-R7). The cell netlist places each stepped transistor's gate source and drain share together, and
       one draw moves both.
     - ``tests/test_cell_propagate.py``: the stepped transistor alone carries the share, and a -10 mV draw of a
       pfet_01v8_hvt moves nor3_2 A to Y rise as +10 mV of the kit's ``delvto`` does, within 5%.
   * - E-R3
     - The scaling law had no rule for the coupling, which differs by a factor of two across the law's widths.
     - medium
     - The law table keeps each law width's coupling, and a law geometry takes it interpolated in W. The held-out
       geometry is judged with it in ``signoff/release.toml``.
     - ``tests/test_law.py``, the release run.
   * - E-R4
     - pfet_01v8_hvt's law has exactly three widths (0.42, 0.75 and 1), so losing one entry loses the law and its
       held-out goal.
     - low
     - None. The requirements name the geometries; a lost entry stands in ``signoff/pending`` by name, and so would
       the law.
     - The release run.
   * - E-R5
     - sigma_id entering for a predicted figure only adds spread, so it cannot help that figure without pulling a
       fitted one off.
     - low
     - sigma_id now enters only for a kept fit figure over 5%. A predicted figure that misses leaves the entry with
       its error.
     - ``tests/test_fit_rules.py``.
   * - E-R6
     - With sigma_l at zero, the cell propagation's plus and minus one-sigma decks are equal and the sensitivity is
       0/0.
     - low
     - Cell propagation skips a source of zero sigma and gives it no sensitivity. The switching sets have no
       sigma_l, so it does not arise in nor3_2.
     - ``tests/test_cell_propagate.py``: a zero-sigma source gets no copies and a zero sensitivity.

Review of the four further flavours
-----------------------------------

Fitting nfet_01v8_lvt, pfet_01v8, nfet_g5v0d10v5 and special_nfet_01v8 changed the plan in six places: the kit
parameters that the mismatch draws are read from each subcircuit, special_nfet_01v8 pairs its fit through the
operating-point threshold shift normalised by its measured SD, nfet_g5v0d10v5 runs at 5 V with an ideal OTA mirror,
the new flavours take the mirrors of nfet_01v8 and pfet_01v8_hvt, they get no scaling law, and CI judges one more
geometry on a few benches. One fresh reviewer, who had only the requirements, the plan and a list of these changes,
worked cases through them with small ngspice runs of the kit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - N1
     - The ideal mirror and the ideal tail hold each input device of the nfet_g5v0d10v5 OTA at half the tail
       current, so its gm, Rout and Av barely move (gm SD 0.04% of its mean at a fixed current in 200 kit
       instances, against 14.8% at a fixed VGS). No stand-in could be judged on them.
     - high
     - The OTA of a flavour with an ideal mirror is judged on its offset alone. Its gm, Rout and Av keep their
       Monte Carlo rows, have no goal, and stand in ``signoff/pending`` per geometry.
     - ``tests/test_config.py``, the pending rows ``fit:nfet_g5v0d10v5:*:ota5_gain``.
   * - N2
     - special_nfet_01v8 varies vth0 (14.4 mV), voff (30.1 mV) and toxe (1.48%) at 0.36/0.15. The op vth moves
       with vth0 and toxe and not at all with voff, which carries about two fifths of the drain current's variance
       at the bench bias, so paired op-vth draws leave much of the kit's spread uncorrelated.
     - high
     - None in this step. The fit missed its cs fit bench after 60 evaluations, so special_nfet_01v8 has no card
       entry and stands in ``signoff/pending`` with its errors. A 300-sample probe biased at the measured op-vth SD
       (20.3 mV) missed alike, so the bias alone is not the cause. The proposed fix reads each instance's three
       draws and pairs an equivalent gate shift at the bench's bias.
     - The fit of 0.36/0.15 (run record), pending ``fit:special_nfet_01v8:w0p36_l0p15``.
   * - N3
     - At 1/0.5 and 2/1 the 5 V device never reaches (gm/Id) times sigma of 0.2 (its gm/Id peaks at 16.2 and
       18.0 /V), so an uncapped target would pin no bias.
     - high
     - The bias already stops at gm/Id of 15 /V, which both geometries reach at about 1 uA (0.733 V at 1/0.5,
       0.870 V at 2/1, from their fits). A second simulation checks the bias of 0.42/0.5 at 5 V.
     - ``tests/test_flavours.py`` (5 V bias).
   * - N4
     - A follower's body effect shrinks the op-vth shift by about a tenth, so one SD pooled over every bench
       normalises the cs and the follower draws differently.
     - medium
     - The SD that normalises op-vth draws comes from the common-source benches alone, where the fit benches sit.
     - ``tests/test_flavours.py`` (draw SD by hand, the follower left out).
   * - N5
     - The OTA runs at the smaller of the pair's and the mirror's bench currents, which can put the mirror near
       weak inversion (nfet_01v8_lvt at 1/0.5).
     - medium
     - None in this step: the rule is that of the released decks of nfet_01v8 and pfet_01v8_hvt. The release run
       on the cards of 67d09d7 found the OTA of nfet_01v8_lvt 11% to 20% off at all four geometries and that of
       pfet_01v8 18% to 42% off at three. Each is left out and listed with its error.
     - The release run, pending ``review:N5``.
   * - N6
     - The CI sample of a new flavour is judged on its committed card, so the new fit path is not refitted in CI,
       and par1 is the same circuit as cs_open.
     - medium
     - par1 gave way to par4. A refit in CI would cost about a third of the CI CPU budget again, so the reader of
       op-vth draws and the nominal draws are covered by a small ngspice test instead.
     - ``tests/test_flavours.py`` (special reference), ``signoff/swems.toml``.

Switching sources
-----------------

The fourth round of reviews found that the bench set cannot serve a cell transistor. The fix is a second source
set a geometry, built here: a gate source at the kit's threshold sigma and a drain share that follows the physical
VGS, VDS and VSB, fitted to the kit's drain-current SD at sixteen biases and judged at four more.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - F-R6
     - pfet_01v8_hvt 1/0.15 with its bench set (14.15 mV, +1.21 /V) gives an on-state current SD of 0.18% against
       the kit's 2.23% at VGS = VDS = 1.8 V, and nor3_2 A to Y rise sigma about 55% low.
     - high
     - A switching set for every geometry that a cell uses, with the gate source at the kit's sigma. Cell
       propagation and playback read the switching set, the device benches the bench set.
     - ``swems switch-fit`` of the ten geometries: the bench set's column reads -91.5% at g12d12s0 for
       pfet_01v8_hvt 1/0.15, the switching set's -0.22%.
   * - F-R7
     - No constant share holds pfet_01v8_hvt 1/0.15 at (1.8, 1.8), (0.9, 1.8) and a stacked bias within 3.5%,
       because the share that a gate source does not carry changes sign between moderate and strong inversion.
     - high
     - The share is a quadratic in VGS, VDS and VSB over the supply with the terms 1, u, u^2, v, t, v^2, u v and
       u t, fitted at sixteen biases (twice its eight coefficients) and judged at four. Its sign change shows in the
       card (+1.16 /V at g6d2s0 and -0.30 /V at g12d12s0 for pfet_01v8_hvt 1/0.15).
     - ``tests/test_switching.py``: the hand check against the kit's own vth0 switch stepped by plus and minus one
       sigma at (1.8, 1.8) within 3%, with a share of the other sign or twice the size shown to miss, and the
       predicted SD against the first order within 3%. Every bias of every set within 3.5% in the card.
   * - F-R8
     - The scaling law has no switching form, so a new cell with pfet_01v8_hvt at 0.94/0.15 would take a bench
       coupling interpolated in width and be about 70% low at (1.8, 1.8).
     - medium
     - ``swems switch-predict --law`` takes the kit's sigma at the new width and interpolates each share
       coefficient in width between the fitted sets of the length bin, and refuses a width outside them. The
       held-out widths (nfet_01v8 0.84, pfet_01v8_hvt 0.64) are fitted, left out of the law and judged against
       signoff's Monte Carlo in the release run.
     - ``tests/test_switching.py`` (interpolation off the fitted widths and at the held-out one, widths just
       outside the range, three widths needed), the law rows of ``signoff/release.toml``.
   * - F-R9
     - special_nfet_01v8 on fresh draws would pass all four biases within 3.5% in only 30% to 60% of runs.
     - medium
     - Its set is paired through each reference copy's operating-point vth shift at VSB = 0 (read at g12d12s0),
       every bias on the same copies. Its gate sigma is the root-sum-square of that vth's steps under one sigma of
       each kit draw (toxe 14.65, vth0 14.44, voff 0 mV, so 20.57 mV at 0.36/0.15), finding SW-R2. The worst bias is
       g6d4s4 at -3.27%, where the kit's voff draw matters most.
     - The switching fit of special_nfet_01v8 0.36/0.15 in ``reports/devices.md``, and
       ``tests/test_switching.py`` (the vth0 step against the model card's vth0 sigma).

Review of the switching sets as built
-------------------------------------

Building the switching sets changed the plan in eight places: one share form of eight coefficients for every flavour,
smoothed physical terminals with the share held below u = 0.4, three helper B sources a device, a Gauss-Newton fit
on the SD errors from one gate-only run, the ``[switching]`` and ``[switching_misses]`` tables of the card, the law's
interpolation of coefficients, 2000-draw predictions and a combined CI deck. One fresh reviewer, who had only the
requirements, the plan and a list of these changes, worked cases through them with kit operating points, cell
transients of the kit's first order, and ``swems switch-predict`` against independent references.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - SW-R1
     - With the drain element tapped on the device side of the sense source, device and element carry
       I/(1 - draw share), and a one-sigma run locked a2bb2o_1's a_556_47# at 14 V, nor3_2's a_281_297# at -93 V
       and dfxtp_1's a_634_159# at 16 V.
     - high, not present
     - None needed: the element taps the external drain node, so it carries the draw times the share times the
       device's own current and no more. The reviewer found the three cases normal with that wiring, within 1.7% of
       the kit's first order. A test of every arc's initial operating point at plus and minus one sigma comes with
       the cells.
     - ``tests/test_switching.py::test_swapped_terminals_give_the_same_share`` (the deck's share equals
       total / device - 1 over the gate draw).
   * - SW-R2
     - special_nfet_01v8's gate sigma was the SD of one 1000-sample reference, 19.82 mV, where four references gave
       19.82 to 20.69 mV and the kit's own steps 20.57 mV. The paired fit could not see it, and the release run found
       the set -11.36% against signoff's Monte Carlo at g6d4s4.
     - medium
     - The sigma is the root-sum-square of the op vth's steps under one sigma of each kit draw, from nominal runs
       with the draws fixed (``threshold.stepped``), and the card keeps the steps.
     - ``tests/test_switching.py`` (steps and the vth0 step against the model card's sigma), the release run.
   * - SW-R3
     - 2000 fresh draws at a fixed seed put a fixed offset of up to 2.2% on every prediction, -1.8% at
       special_nfet_01v8 g6d4s4.
     - low
     - The prediction is a Gauss-Hermite quadrature over the set's one draw (24 nodes), with no sampling error. 16
       and 60 nodes agree within 2e-7, and 20,000 fresh draws within 0.16%.
     - ``tests/test_switching.py`` (moments by hand, and the quadrature against a 2000-sample stand-in Monte Carlo).
   * - SW-R4
     - special_nfet_01v8's voff draw does not move the op vth, so the set cannot carry it, and below VGS = 0.8 V it is
       much of the kit's spread (-18.5% at 0.72 V, -42.3% at 0.45 V, first order). dfxtp_1's pass gate X13 reads
       -9.7% on CLK to Q rise, -2.07% on the whole arc.
     - low
     - None in this issue: no fit or judged bias lies below VGS = 0.9 V, and the plan's twenty biases stay. The
       dfxtp_1 step must judge its arcs with this in view.
     - Pending ``review:SW-R4``.
   * - SW-R5
     - The law interpolates coefficients across the kit's W bin edges (0.55 and 1.0 um at L = 0.15). At
       pfet_01v8_hvt 0.55 um it is +3.48% at the twenty biases and +5.24% at VGS 1.5, VDS 0.45 V, three times the
       held-out width's +1.11%.
     - low
     - None in this issue. A set at each bin start, interpolation inside one bin and a held-out width across a bin
       edge would measure it.
     - Pending ``review:SW-R5``.

Fifth round: the cell grid
--------------------------

After nor3_2 landed, its 5 by 5 tables read the last-interval validation point 11% to 12% low on nominal cell_fall
and 38% to 46% high on fall_transition sigma. One fresh reviewer, who had the requirements and the plan with index
refinement at cell middles, worked cases through it. Four of the five faults shown concern the index. G-R5, the
new width and the card write of a cell step, was built with the cell step's fit of a missing switching set.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - G-R1
     - The ratio middle of nor3_2's last grid cell is (0.8018 ns, 48.16 fF), and the last-interval validation point
       was (0.802 ns, 48.4 fF). A first-round miss there makes the point a node, so it judges a run that built the
       table, and the new last interval holds no point.
     - high
     - The validation points are named in the description (``grid_point``, ``off_grid``, ``last_interval``) and sit
       a third of the way through the second interval and five sixths through the last, in log terms, where
       refinement never puts a node. An index with a node within 5% of an interval of one, that moves
       ``last_interval`` out of the last interval, or without a node at ``grid_point`` is refused by the loader and
       by ``--refine`` before it runs the points.
     - ``tests/test_cell_refine.py``: a node just inside and just outside 5% of each point, the grid point's node,
       a committed index near a point, the last-interval point after two rounds and after two full rounds, and the
       committed points' places. The refined indexes of all three nor3_2 arcs load (``cells/``).
   * - G-R2
     - Each round needs the middles of the cells the last one made, so refining nor3_2 A to Y costs about 131 point
       runs, and inside CI it would take about 89 of the 80 minutes of CPU.
     - high
     - The index is chosen by ``swems cell --refine`` (``make release``) and committed in ``cells/CELL.toml``; without
       the option the committed index runs as it stands, without middles, and CI runs only the nodes that the
       validation points read (see G-B3).
     - The release refinement of nor3_2 (147 point runs for A to Y, 2173 s of CPU, ``reports/cells.md``);
       ``tests/test_cell_refine.py`` counts the points of each call; the 2-core CI run in the README.
   * - G-R3
     - A sigma trigger at half the 15% bound would let a table read 7.5% high, and with a 200-sample SD's 5% standard
       error a perfect stand-in would then fail a point in about one run in ten.
     - high
     - The sigma trigger is 2% or 0.05 ps, and the report splits each validation error at a stand-in run at the point
       itself into interpolation and the rest.
     - ``tests/test_cell_refine.py::test_trigger_limit`` (each limit just past and just inside, both parts, share and
       floor); ``tests/test_cell_report.py`` (the split by hand); the release rows in ``reports/cells.md``.
   * - G-R4
     - A nominal table 3% off at a final middle would stand on the list while signoff's off-grid runs pass it at 5%,
       and a transition sigma that misses was only reported.
     - medium
     - The middles steer the index and are no verdict: a table past its trigger at the cap is written as it is, and
       its worst middle error is reported. Transition sigma is judged at the same bound as delay sigma, and an arc
       with a sigma table of either kind past its bound leaves the tables that a Liberty writes and stands in
       ``signoff/pending`` with its error, its rows reported without a bound until it passes.
     - ``tests/test_cell_refine.py::test_worst_takes_the_middle_furthest_past_its_trigger``;
       ``tests/test_cell_report.py`` (a transition alone past its bound takes its arc out, every goal with max 1, a
       missed arc is reported without a bound and stands in pending); the release runs, after which every nor3_2 arc
       stands in ``signoff/pending`` on its last-interval fall_transition sigma (``cell:nor3_2:*``).
   * - G-R5
     - ``swems cell`` writes the switching set of a new width into a card while another command may read it. tomllib
       reads an empty file as an empty card, so a reader between truncate and write would see every set missing,
       and a sign-off run that fitted a set would judge a card that it had just changed.
     - medium
     - The cell step writes through the card's lock and a rename (``card.write_switching``), re-reading the card
       under the lock, so a set written meanwhile stays. An empty or unreadable card is an error to reader and
       writer alike, and the file is left as it is. With ``--no-fit``, which ``make ci-cells`` and ``make release``
       pass, a missing set is an error that names each geometry and the ``swems switch-fit`` command that fits it.
       signoff's command benches run ``swems cell-sigma``, which reads records and no card. A set that misses its
       acceptance stops the cell, and its miss in the card reaches ``signoff/pending`` as any switching miss does.
     - ``tests/test_cell_new.py``: a cards folder without nor3_2's pfet_01v8_hvt 1/0.15 set fits it and builds A to Y
       on it (fit stood in), ``--no-fit`` names the geometry and leaves the card, a set written meanwhile stays, two
       writer processes keep every set, an empty, blank or garbled card is refused and left as it is, a miss stops
       the cell and is listed; the hand check that the cell step's set of pfet_01v8_hvt 0.7/0.15 equals
       ``swems switch-fit``'s; ``tests/test_config.py`` (CI and the release pass ``--no-fit``).

Low, with the same part: a start that ngspice reaches only through its transient operating point is taken only in a
deck whose every copy checks its start and settling, only after all three stepping failures and the transient
operating point's success, and the cache keeps the note with the figures, so a cache hit reports it and a caller
that does not take such a start runs the deck again and is refused. ``tests/test_cell_new.py`` runs the issue's
xor2_1 deck in ngspice, reads it from the cache, refuses it to another caller, refuses eight other arrangements of
ngspice's words, and refuses a copy off its rail.

Review of the index refinement as built
---------------------------------------

Building the refinement changed the plan in a few places: named validation points in the cell description, a
per-axis cap that ranks the asked values by how far their cells miss, new nodes rounded to four digits, a stand-in run
at each validation point for the report's split, the generated index block of the description, and misses listed per
validated figure. One fresh reviewer, who had the requirements, the plan and a list of these changes, worked cases
through them with the release run's records, synthetic functions through ``refine()`` and six ngspice runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - G-B1
     - On the final 9 by 9 indexes the table alone misses the validation bound (15% or 0.2 ps) against the stand-in
       run at some middles: 2 sigma figures of 256 on A to Y, 6 on B to Y and 9 on C to Y, for example B to Y
       rise_transition at (1.097 ns, 9.484 fF), 1.827 ps against 1.302 ps (2.62 times the bound). Runs at 2000 time
       points moved these by under 10%. No validation point falls in these cells, and the middles are no verdict.
     - high
     - In part. ``reports/cells.md`` sets each arc's worst sigma middle against the validation bound, so the figure
       is seen. A gate on middles, more validation points or more than nine points an axis change the plan and are
       not built; every nor3_2 arc is out of a Liberty's tables for now.
     - Pending ``review:G-B1``; ``reports/cells.md``.
   * - G-B2
     - Every missed cell gains both axes, so a table that bends along slew alone fills the load axis (a synthetic
       knee at 0.6 ns gave load all four middles and 156 point runs), and values tied on their need go to the smaller
       value. On nor3_2 both axes bend (adding only the slew middle leaves 11 of 16 first-round cells missing, only
       the load middle 14).
     - medium
     - None in this issue: the plan gives both axes. Gaining only the axis whose one-dimensional reading misses would
       need the four edge middles of a missed cell.
     - Pending ``review:G-B2``.
   * - G-B3
     - 81 nodes are 162 decks, about 1200 to 1290 s of CPU, so CI with the 9 by 9 index of A to Y was estimated at
       80.6 to 82.2 minutes from the run of 0a8b4ab.
     - medium
     - Measured on 2 cores: the clean-clone CI of d9504ea took 1779 s of ngspice for the 9 by 9 index and 94.2 minutes
       of CPU in all, over the budget. CI now builds only the validation nodes of A to Y (``--validation-nodes``, 5 by
       5 of the 9 by 9), whose readings at the three points equal those of the whole index. The clean-clone CI of
       a596d86 took 556 s of ngspice for them and 75.2 minutes of CPU in all.
     - The 2-core CI runs in the README; ``tests/test_cell_refine.py`` and ``tests/test_cell_propagate.py`` (the
       validation nodes read at the points as the whole index, and a part without a node around a point is
       refused).
   * - G-B4
     - The loader took validation points that refinement then breaks: a last-interval point at 0.45 of the last
       interval passes the node checks of the named grid, and the first round's middle moves it out of the last
       interval.
     - low
     - The loader holds ``off_grid`` a third of the way through an inner interval and ``last_interval`` five sixths
       through the last interval of the named grid, within 0.01 in log terms.
     - ``tests/test_cell_refine.py::test_an_off_grid_point_sits_at_its_place_within_a_hundredth`` and
       ``test_an_off_grid_point_away_from_its_interval_is_refused``.
   * - G-B5
     - fall_transition sigma at p0 and p1 is 0.05 to 0.13 ps, so the 0.2 ps floor passes any prediction up to about
       0.3 ps, and the table's off-grid reading (+138% on A to Y against the stand-in run at p1) is never judged.
     - medium-low
     - None: the floor is the specification's. The report gives the interpolation part at every point.
     - Pending ``review:G-B5``; ``reports/cells.md``.
   * - G-B6
     - The report's two parts of an error multiply but read as if they added (B to Y p1 fall_transition: +158.0% and
       -37.0% for +62.6%).
     - low
     - The report says that (1 + error) is (1 + interpolation) times (1 + rest).
     - ``reports/cells.md``.
   * - G-B7
     - With every nor3_2 arc listed, CI's goals lost their bound on all twelve figures of A to Y, eleven of which
       pass.
     - high
     - Misses are listed per validated figure. Only that figure loses its bound, the arc's other figures keep theirs,
       and the arc leaves a Liberty's tables.
     - ``tests/test_cell_report.py::test_a_figure_that_misses_is_reported_without_a_bound_and_takes_its_arc_out``.

Findings of the einvp_1 step
----------------------------

Building the three-state arcs and the playback turned up four cases that the plan did not name. None changes the
plan's design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - E1
     - An enable copy held at the other rail by ``.ic`` loses it where ngspice falls back on its transient operating
       point: TE to Z enable fall at the grid point started at 0.96 V, and the fall transition measure failed.
     - medium
     - A 1 mS conductance to the starting rail, scaled by a source that falls to zero 25 ps before the related pin
       moves, holds the output through either way to the operating point. The start check refuses an output off its
       rail by more than 2% of the supply.
     - ``tests/test_cell_three_state.py`` (the hold lines of each edge, and a start at the wrong rail refused); the
       release refinement of einvp_1, every copy of it started at its rail.
   * - E2
     - A disable copy's pull resistor sets the level that the output leaves: einvp_1's two stacked pfets give 55 uA
       at 0.9 V, so a 5 kOhm pull held Z driven high at 0.31 V, below the 10% it must then move.
     - medium
     - The pull is 100 kOhm, which leaves Z at 1.65 V driven high and 0.05 V driven low. The delay ends where Z has
       moved 10% of the supply from the level measured at the edge, and a start more than 20% of the supply from
       its rail, or an end on the wrong side of it, is refused.
     - ``tests/test_cell_three_state.py`` (each limit from both sides, both edges).
   * - E3
     - TE to Z enable fall decks reach their operating point only through ngspice's transient operating point, 147
       of the 294 decks of the release refinement.
     - low
     - Taken, because every copy of those decks checks its start and its settling, as the plan allows. The arc's
       record names each deck.
     - ``BUILD/cells/sky130_fd_sc_hd__einvp_1/TE_Z_enable.json`` (``transient_op_starts``).
   * - E4
     - A to Z fall_transition sigma at the last-interval point reads 7.65 ps from the 9 by 9 table where the
       stand-in run at the point gives 6.16 ps and the 200-sample Monte Carlo 6.52 ps (+17.4%, 1.16 of the bound).
     - medium
     - None yet: refinement stops at nine points an axis, and the table bends inside the last interval. A to Z
       leaves a Liberty's tables and stands on the list with its error.
     - Pending ``cell:einvp_1:A_Z``; ``reports/cells.md``.
