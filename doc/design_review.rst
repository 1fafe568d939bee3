Design review
=============

The plan of ``idle_spacer`` was reviewed before the cells were drawn, and the review gave findings R1 to R11.
A second reading of the plan and the specification gave cases S1 to S3.
S1 changed the plan to a duplicated adder whose output rails are joined through C-elements, and a review of that change gave R12 to R14.
A later review gave R15 to R20, and only R15 has a row yet.
Each row names the failing case, its severity, the fix, and the test or run that covers it.
Where the part is not built yet, the row says so, and the part's pending row in ``signoff/pending`` stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A DIMS model that keeps only the output pair as state gives a different Y_T from the transistors after two input walks that reach the same inputs with different C-elements holding.
     - high
     - One state node for each C-element in the Liberty statetable and the Verilog model.
     - ``ids_xor2_1`` has four state nodes in its statetable and a C-element UDP for each minterm in its model, and signoff ``logic`` passes on it. ``tests/test_sequences.py`` plays both walks on the stand-in and on the extracted cell and finds the model and the transistors giving Y_T = 0 after the first and Y_T = 1 after the second. ``ids_fas_1`` is not built yet.
   * - R2
     - Signoff ``routed`` fails every row cell with devices that the block does not place.
     - high
     - The adder uses every row cell at each step.
     - The step-3 adder (``block/adder4.v``) places every row cell with devices, and ``ids_tap_1`` at every row end and in every gap. Signoff ``routed`` judges it in every CI run. The step-5 adder is not built yet.
   * - R3
     - Critical-charge bisection struck p+-only nodes downwards and ended at its bound with no outcome.
     - high
     - Polarity follows the struck junction; 1 fC to 1 pC in 8 log steps; no flip at 1 pC is reported as "> 1 pC".
     - ``benches/qcrit/`` and the benches ``qcrit_inv``, ``qcrit_c2`` and ``qcrit_c2s`` at tt and ss, which re-simulate every node at Q/2 and 2Q (``half_flips``, ``double_misses``). ``tests/test_qcrit.py`` has stand-in thresholds just inside and outside 1 fC and 1 pC, a node above the range that keeps its 1 pC evidence, and a run that does not converge. The benches of the DIMS and threshold cells are not built yet.
   * - R4
     - Critical-charge runs at 16 steps for every node and state exceed the CI budget many times over.
     - high
     - One bisection for each node, a screen at the least charge for the other states, adaptive time step, one session per cell and state.
     - Each ``qcrit_*`` bench prints its probe count and time for each corner (``probes``, ``seconds``), and ``.ci/run`` prints the stage times. ``qcrit_xor2`` is the first bench of a dual-rail cell: in the CI run at 861df20 it took 1,162 probes in 712 s at tt and 1,167 in 703 s at ss, against 92 probes in 15 s for ``ids_c2s_1``, because its 28 nodes are screened over 29 held states. It sets the length of the sign-off's ``spec`` check (759 s). ``qcrit_fac`` took 1,198 probes in 416 s at tt and 1,180 in 421 s at ss in the CI run at 2f20208, where the two benches ran side by side and ``spec`` took 653 s. The benches of the completion and sum cells are not built yet, so the whole count is not measured.
   * - R5
     - HR.DRAIN on output drains only passes a layout where two C-elements of opposite halves hold 0 about 1 um apart.
     - medium-high
     - HR.DRAIN applies between every drain (every source and drain diffusion) of the true half and every drain of the false half, and each hardening fault names the rule it must trip.
     - ``rules/hardening.lydrc`` with its cases in ``tests/test_hardening.py``: drains of opposite halves at 2.00 um pass and at 1.99 um fail with HR.DRAIN alone, with the true half on either side. The fault ``ring_segment_removed`` must fail ``make hardening`` with HR.RING.n, and ``drain_inside_rule``, which moves the true-half drain of ``ids_xor2_1`` nearest the false half 10 nm inside HR.DRAIN, must fail it with HR.DRAIN. Signoff ``faults`` runs both.
   * - R6
     - Pins at 0.24 + 0.48k lie between the kit's Metal2 tracks at 0.48k and each blocks two tracks.
     - medium
     - Signal pins are Metal1 strips centred on x = 0.48k (``doc/template.md``).
     - ``tests/test_template.py`` checks every LEF pin of every cell against the tracks. The block's flow makes its tracks from the technology LEF's pitches and offsets, and ``tests/test_block.py`` checks the routed DEF's tracks against the technology LEF, every LEF pin against those Metal2 tracks (and a pin 0.24 um off a track, which it finds), and every placed cell's pins. The routed block has no detailed-routing violation.
   * - R7
     - A fill or tap cell without ThickGateOx leaves 0.42 um between its neighbours' ThickGateOx, under TGO.e.
     - medium
     - Every cell carries the template's ThickGateOx and NWell outline; ``ids_tap_1`` already does.
     - Signoff ``abutment`` (passes for ``ids_inv_1`` with ``ids_tap_1``). Fill cells are not built yet.
   * - R8
     - A carry-in tied to data deadlocks the handshake at the first spacer.
     - medium
     - The carry-in is a dual-rail port that the environment cycles; tie cells drive only a version code.
     - ``tests/test_block.py`` finds no constant, no tie cell and no supply net on a signal pin of the adder's netlist, and finds each of them when one is planted in a copy. The tie cells are not built yet. The ``completion`` bench, run by hand, cycles the handshake through 16 words on the extracted adder at tt and ss, with the carry-in a port that the environment drives.
   * - R9
     - One fault entry cannot fail two checks, and one ``sequences`` bench reran every cell in each fault copy.
     - medium
     - One ``sequences_CELL`` and ``qcrit_CELL`` bench for each cell, and two fault entries for the rail swap.
     - ``sequences_xor2`` and ``qcrit_xor2`` are benches of their own. One patch swaps A_T and A_F inside ``ids_xor2_1`` in its schematic and its layout generator, and the entries ``xor_rails_swapped_logic`` and ``xor_rails_swapped_sequences`` apply it to fail ``logic:ids_xor2_1*`` and ``spec:sequences_xor2_mismatch``. Signoff ``faults``.
   * - R10
     - Characterisation was counted at 24 core-minutes where 33 are needed.
     - medium
     - The budget carries the counted figure. Each ngspice session sweeps the five loads of one slew and measures both input edges, so the models are set up once for 10 edges.
     - ``char/characterise.py`` prints its run count and time for each corner, and ``.ci/run`` prints the stage times. The count is checked again as cells are added. Since ``ids_xor2_1``, whose 57-toggle sequence makes 24 arcs and side states, a corner takes 25 runs (77.4 s at tt and 68.0 s at ss with 8 workers in the CI run at 861df20), and each of its five sequence runs takes about a minute, so the build stage on 2 cores is set by that cell. ``ids_fac_1`` adds 6 runs with a 45-toggle sequence, after its side states were narrowed to the inputs of its own rail (120 toggles otherwise), and a corner took 82.6 s at tt and 70.7 s at ss in the CI run at 2f20208.
   * - R11
     - A supply sag to 1.5 V slows the logic only 2.6 times, and a count of operations cannot tell a stall from steady completion.
     - low-medium
     - VDD falls to 0.6 V and back, and the bench reports the lowest completing VDD, the longest gap, wrong results and operations after recovery.
     - The ``sag`` mode of ``benches/adder/handshake.py`` reports these figures. Run by hand on the extracted routed adder with a largest step of 0.3 ns, it completed an operation at every level down to 0.6 V at ss 125 C (646 s on one core) and down to 0.7 V at ss -40 C (2,282 s), each with no wrong result, no illegal sample and one operation after recovery. At ss -40 C the word at 0.7 V took 1,568 ns, CD then did not fall within 2 us, and the 0.6 V word was held back, so the run shows two stalls and a longest gap of 4,025 ns. Runs at 0.1 ns gave the same levels and counts in 1,302 s and 4,102 s (``benches/adder/README.md``). It is not a sign-off bench, because its two runs take about 49 minutes of one core and CI without it took 3,175 s on 2 cores at 83c28c7, and its rows stay in ``signoff/pending``.
   * - S1
     - In the adder, S0's minterm C(P0_F, CI_T) holds 0 while the carry-in is still spacer and every other output is valid. One strike flips it, S0_T rises, CD rises, and the user takes S0 = 1 before the carry-in arrives as 0.
     - high
     - The adder is built as two copies of the dual-rail datapath, and each output rail is joined through an ``ids_c2s_1``, so a flip in one copy waits for the other copy to agree. The joins and the completion tree form a third row group, HR.COPY (10 um) from each copy. The receiver takes only words in which every bit holds exactly one rail high.
     - The ``upset`` bench (``benches/upset/``) flips 45 state nodes of copy A and the completion tree in 1,781 held states and gives no wrong word on the adder (``upset_wrong``) and 162 on the control netlist without the second copy (``upset_control_caught``). ``tests/test_upset.py`` plays this case itself, a wrong word on the control and a masked one on the adder. With the fault ``adder_second_copy_removed`` planted by hand the adder gives 162 wrong words. The bench runs in the sign-off for the block ``adder4``, which the configuration lists as a block cell, and checks that every struck node of the models is a net of the block's extracted netlist. ``signoff sim`` gave the same figures at tt and ss on the working tree of the commit that added the bench entry. ``upset_spice`` strikes one node of each of seven kinds with 1 pC on the extracted adder and on the control, in states the logic level chose, and every one of the 14 runs gave the logic level's class, among them a wrong word on the control and a masked one on the adder for C(P0_F, CI_T) (by hand at tt, ``doc/reports/upset.md``). ``upset_spice`` runs in the sign-off at tt (``signoff sim`` at 3c7ad02 gave 0 disagreements in 14 runs, 214 s with 4 workers), and the shared strike runs by hand.
   * - S2
     - The ``sequences`` and ``completion`` benches compared outputs only when all inputs were data or all were spacer, so a C-element that loses its 1 when one input returns to spacer (acting as an AND) passed both, and CD could fall while a sum bit still held data.
     - high
     - The ``sequences`` benches compare the outputs with the Verilog model after every single input change. The ``completion`` bench also times CD falling against the last output reaching spacer (``cd_fall_margin``).
     - ``benches/sequences/`` compares both outputs after every change. ``tests/test_sequences.py`` finds mismatches on a stand-in whose minterms are AND gates, and none on the C-element stand-in or on the extracted ``ids_xor2_1``, and ``sequences_xor2`` runs in the sign-off at tt and ss. The ``completion`` bench times CD falling against the outputs settling at spacer on the extracted routed adder and gave 0.822 ns at tt and 1.234 ns at ss (``cd_fall_margin``, by ``signoff sim`` before the commit that added the bench).
   * - S3
     - At step 5 the carry rails C1_T and C1_F come from two separate ``ids_th23_1`` cells, which the placer may abut with their drains about 1.2 um apart. The hardening deck takes a half's side from the output label inside its own ring pair, so it sees no pair between two cells and passes.
     - medium
     - The block's hardening run takes a list of rail pairs by instance and applies HR.DRAIN between cells, and the placement keeps the two cells at least HR.DRAIN apart.
     - The deck now reads the block's group and pair list and applies HR.DRAIN between the drains of the two cells of each pair. ``tests/test_hardening.py`` runs two cells of a pair at exactly 2.00 um (no marker) and at 1.99 um (two markers), with the true cell on either side. On the step-3 adder the joins of each pair are 4.170 um apart drain to drain (``doc/reports/hardening.md``). ``ids_th23_1`` and the step-5 adder are not built yet and stay under their pending rows.
   * - R12
     - With the joins in rows that abut the copies, a join drain and a copy drain across a shared rail are 1.16 um apart. One strike that charges copy A's C(P0_F, CI_T) and join S0_T together flips both, and CD rises on a valid wrong word (from 109 fC on the join at ss in the review's stand-in decks).
     - high
     - The joins and the completion tree form a third row group, at least HR.COPY (10 um) of Activ from each copy, with tap or fill rows between. The block's hardening run checks HR.COPY between the three groups.
     - The placement puts copy A, the joins with the completion tree, and copy B in three row groups with two rows of ``ids_tap_1`` between each two, and the two joins of each output with three taps between them. ``make hardening`` applies HR.COPY between the Activ of every two groups of the routed block and measures 15.660 um (``doc/reports/hardening.md``), and ``tests/test_hardening.py`` runs two groups at exactly 10.00 um (no marker) and at 9.99 um (one marker). The fault ``join_beside_copy`` moves one join into copy A's top row and must fail ``make hardening`` with HR.COPY. The shared strike of ``upset_spice`` (``--shared``, by hand at tt, ``doc/reports/upset.md``) strikes copy A's C(P0_F, CI_T) and join S0_T together with A0 = B0 = 0 and CI held back, and gives a wrong word from 132.2 fC at each node (128.6 fC with the strike's rise paced by breakpoints), against 141 fC on the join with 1 pC on the copy in the review's stand-in. It is reported and not gated.
   * - R13
     - A 1,480-device stand-in of the duplicated adder takes 34.5 s to 41.8 s for 20 ns, so transistor-level strikes, sag over every word and completion over every operand pair came to 106 to 116 minutes on 2 cores.
     - high
     - The upset question is answered at the logic level in Icarus, and the transistors are struck only for one node of each kind (``upset_spice``). ``completion`` runs a fixed list of 16 words, ``sag`` runs at ss alone with one operation a level, ``sequences`` runs one session for each cell and corner, and ngspice uses KLU.
     - The ``upset`` bench runs 1,781 flips and their control in about 2 s. On the extracted routed adder (1,398 devices, about 7,650 capacitors) a time point costs about 0.12 s, because each Newton iteration spends about 19 ms loading the PSP devices (ngspice ``rusage`` of a one-word run). The ``completion`` bench took 532 s at tt and 521 s at ss with ``signoff sim``, ``upset_spice`` about 13 core-minutes for its 14 strikes and 7 more for the shared strike, and ``sag`` about 49 core-minutes. CI on 2 cores took 3,731 s at 6795dfd with ``completion`` in the sign-off, and 3,249 s at 06ed432 without it (tools 17 s, build 813 s, tests and sign-off side by side 2,419 s, on cores 0 and 1 with other runs on the rest of the machine). The switching test of ``ids_fac_1`` then moved from a 200 ps to a 1 ns largest step, which read every level within 0.11 mV and the supply current within 0.75 nA at all 22 points in a quarter of the time (about 8 core-minutes less), and ``upset_spice`` without the shared strike went into the sign-off. CI on 2 cores then took 3,175 s at 83c28c7 (tools 14 s, build 535 s, tests and sign-off side by side 2,626 s, with ``upset_spice`` 870 s at tt), the first 18 minutes beside a CI run on the other 6 cores. The same build took 813 s in the first of these runs and 535 s in the second, so the load on the other cores moves a 2-core time by minutes, and the margin under 60 minutes is about 7. ``completion`` and ``sag`` run by hand, and their rows are pending with their figures and times. A largest step of 50 ps in ``qcrit_xor2`` saved 22 % (415 s against 532 s at tt) and moved the least charge by one bisection step, so it was not taken.
   * - R14
     - Struck at 3 ns with the carry-in delivered at 5 ns, the carry-in arrived before the word was taken, so the bit read 11 and was only flagged. The control without the second copy then gave no wrong word, and the fault would go uncaught. The stall limit was given three ways.
     - medium
     - Each node is flipped only in states where every other output is already valid. The last rail is held back until the word has been taken at CD + 1 ns, or for 20 ns if CD does not rise. A stall is no CD within 20 ns of the last rail. The control must give at least one wrong word.
     - The ``upset`` bench holds the last rail back until CD + 1 ns or for 20 ns, counts a stall at 20 ns after the last rail, and flips a node only in held states with one pending bit. ``tests/test_upset.py`` checks that C(P0_T, CI_F) with A0 = 1, B0 = 0 and CI held back is not flipped, because S1 waits as well, and that the control gives wrong words. The spec rows and the fault ``adder_second_copy_removed`` run in the sign-off.
   * - R15
     - A strike moves CD while the outputs hold a word, and an environment acting on CD alone takes it again.
     - high
     - The block's interface rules.
     - A transistor-level run at tt outside CI. The ``upset`` bench flips only waiting nodes.
