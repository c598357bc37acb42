Design review table
===================

The design review of the plan lists ten findings, DR1 to DR10. Each row below names the test or the sign-off run that shows its fix holds in this repository, or the part of the plan that has still to bring it. A row is marked as shown only where the named test or run passes on every CI run.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - ID
     - Finding
     - Where the fix is shown
   * - DR1
     - Sum stage reads a carry two phases old
     - Not built yet. The block generator, with its check that every DRP input comes from the same phase or the one before, comes with the routed block; the full-ripple vectors come with the adder. Both stand in ``signoff/pending`` (``drp272:routed``, ``knurlcell:adder:vectors``).
   * - DR2
     - One Verilog file for two libraries' delays
     - Partly shown. ``cells/DRP_AND2_1.v`` holds the function only, with no specify block, and ``signoff/drp272.toml`` names it for the logic check. The per-library models ``verilog/LIBRARY/CELL.v`` come with the characteriser (``drp272:liberty`` in ``signoff/pending``).
   * - DR3
     - Equal-length balance cannot be held by longest path
     - Shown. The generator labels DYN_T, DYN_F, NT, NF, NS, ND and the four footer nodes in the top cell (``tests/test_generator.py``, ``tests/test_mag_roundtrip.py``), and the retargeter pairs nets drawn as mirror images by these labels. In y, twin shapes are placed as one at their drawn offset. In x, where a mirrored twin's edges lie in reverse order and fixed offsets between matching edges close positive cycles, both twins get the larger size and joined twins the larger overlap, solved again until nothing grows (``doc/retarget.md``). Both nets' wire lengths are measured after the solve, and a pair mirrored in whole that ends unequal stops the run, so Y_T/Y_F, NT/NF, ND/NS and FOOT_T/FOOT_F of DRP_AND2_1 end equal in every build of drp333. ``tests/test_retarget.py`` checks Y_T/Y_F and NT/NF of the real cell, and synthetic twins stretched on one side, in both orders. The locked row and2_cap_balance passes in ``signoff run signoff/drp333.toml`` (figures in the README). The Y_F fault planted after the balancing step comes with the characteriser (``knurlcell:fault:and2_yf_wire``).
   * - DR4
     - The keeper fault cannot fail the keeper bench as first written
     - Partly shown. The and2_keeper bench raises each partial input set 0.25 ns into evaluate and holds it for 1 us, and the locked row and2_keeper passes on the extracted netlist (1.94% at tt, 1.76% at ss) in ``signoff run signoff/drp272.toml``. The fault that lengthens the keeper's L is planted as ``and2_keeper_length`` and is not caught, because no stack node shares charge with a held dynamic node, so droop does not move with the keeper (``drp272:faults:and2_keeper_length`` in ``signoff/pending``). The same patch fails and2_cap_balance (fault ``and2_keeper_length_cap``).
   * - DR5
     - .mag device types lose hvt, 0.36 um devices and areaid.sc
     - Shown by ``tests/test_mag_roundtrip.py``: the .mag writer uses scnfet, scpfet and scpfethvt; Magic's GDS of the .mag equals the core's GDS on diff, tap, poly, licon, li1, mcon, met1, nwell, hvtp, nsdm, psdm, npc and areaid.sc; and netgen matches Magic's extraction of the .mag with the schematic, keepers and cross-coupled devices as pfet_01v8_hvt.
   * - DR6
     - Devices under 0.42 um are special_nfet_01v8
     - Shown by ``tests/test_rules.py``: ``RuleTable.device_name`` maps W and L to the kit's name on both sides of every bound (0.42 and 0.415 um, 0.36 and 0.355 um, the L bounds of the special devices). DRP_AND2_1 uses no device under 0.42 um, and signoff's lvs checks its device kinds.
   * - DR7
     - Input-during-evaluate arcs are never re-simulated
     - Partly shown. ``signoff/drp272.toml`` gives ``legal = "!(A_T & A_F) & !(B_T & B_F)"``, which admits the spacer. The arcs themselves come with the characteriser (``drp272:arcs``).
   * - DR8
     - CI exceeds 60 minutes on a 2-core machine
     - The time of ``.ci/run`` on this machine and under ``taskset -c 0,1`` is in the README, with the run that made it. It is measured again each time the cell count grows.
   * - DR9
     - The balance report's rerun cannot reproduce a small spread
     - Not built yet (``knurlcell:balance_report``).
   * - DR10
     - Independent stretch placement breaks spacing and rounds into rules
     - Shown. The y placement fixes one group at a time (pins, the n row low, the p row high, the shapes between centred, backgrounds tight) and propagates each fix through the graph before the next (``knurlcell.graph.Bounds``), so every choice lies between bounds that hold all earlier ones, and a centre between two grid points is rounded away from the neighbour whose spacing sets the bound below. ``tests/test_graph.py`` checks the propagation, ``tests/test_retarget.py`` checks every spacing of a stretched synthetic cell, and drc passes on DRP_AND2_1 and TAP in ``signoff run signoff/drp333.toml``. The planted fault ``rule_li_space`` moves li.3 one grid step under the kit, the solve packs 59 li1 pairs of DRP_AND2_1 to it, and drc catches it.

Cases from the second review
----------------------------

Two more cases were raised by reading the plan and the specification. Nothing was simulated for them, because neither part exists yet. Both hold for the plan as written, so each is kept as a rule for the part that will bring it and as a row of ``signoff/pending``.

Register balance
   The plan holds DRP_DFF_1 to the balance of the central cells (3% in output capacitance and 2% in evaluate delay, at tt and ss), yet the retargeter pairs only Y_T/Y_F, DYN_T/DYN_F and the stack nodes, and no locked row measures Q_T against Q_F. A register whose Q_F carried 10% more capacitance than Q_T would pass every check. When DRP_DFF_1 is built, Q_T/Q_F and the nets behind them join the retargeter's pairs, and a project test measures both mismatches at both corners against 3% and 2%, with any miss listed in ``signoff/pending``. Row: ``knurlcell:dff:balance``.

Keeper droop with two early inputs
   The keeper bench as planned raises one input, which charges one discharged stack node from the dynamic node. In a three-input stack such as DRP_XOR3_1's, two inputs can rise early while the third waits for the carry, so two stack nodes share the dynamic node's charge. With a 3 fF dynamic node and two 0.4 fF stack nodes charged to about 1.1 V, the drop doubles from about 8% to about 16% of vdd, past the 10% limit. The keeper benches will therefore take droop_pct as the worst over every legal partial set of inputs that leaves both outputs low, with those inputs rising together and every stack node discharged first. Row: ``knurlcell:keeper:partial_sets``.

Review of the first cell
------------------------

The review of the drawn DRP_AND2_1 found nine more cases, RV1 to RV9. The rows below say where each fix is shown. Every figure comes from ``signoff run signoff/drp272.toml`` in ``.ci/run`` on a clean clone of commit f744751, on the extracted netlist at tt and ss, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - ID
     - Finding
     - Where the fix is shown
   * - RV1
     - Energy per cycle depends on the data
     - Partly shown. Every stack node is precharged and every stack carries the same devices over a footer of its own, so the schematic's energy spread over the 16 ordered vector pairs is 0.15% at tt and 0.13% at ss (``python3 benches/DRP_AND2_1_sizing.py``). On the extracted netlist the and2_balance bench gives 2.09% and 1.92%, against 14.9% and 20.6% at review. The stretch row and2_energy_spread (at most 1%) is missed and stands in ``signoff/pending`` (``knurlcell:stretch:and2_energy_spread``).
   * - RV2
     - Y_F evaluates early on A_F alone
     - Shown by signoff's logic check against ``cells/DRP_AND2_1.v``, whose outputs do not rise while either pair is in the spacer, and by the and2_keeper bench, which fails its row if any partial input set raises an output. Neither happens at tt or ss.
   * - RV3
     - The keeper margin is 0.2 points, and the keeper fault cannot move it
     - Shown for the margin: the worst droop over the four partial sets is 1.94% at tt and 1.76% at ss against 10%. Not shown for the fault: a longer keeper L does not raise the droop of this cell, as the fault ``and2_keeper_length`` and the keeper-L table of ``benches/DRP_AND2_1_sizing.md`` show, and the miss stands in ``signoff/pending``.
   * - RV4
     - The dynamic nodes are not built alike
     - Shown by the row and2_dyn_balance of ``signoff/drp272.toml``: DYN_T and DYN_F differ by 0.71% at tt and 0.69% at ss, against 8.2% at review. The F half of the layout is drawn as the mirror of the T half.
   * - RV5
     - The generator draws wrong device names and skips unknown tables
     - Shown by ``tests/test_generator.py``. Every device's model is compared with the rule table's name for its kind, threshold and finger size, so an nfet of W = 0.36 um named nfet_01v8 and a pfet_01v8_lvt are refused (``test_narrow_nfet_needs_special_name``, ``test_wide_special_nfet_fails``, ``test_lvt_pfet_fails``). An unknown table such as ``[[wires]]``, an unknown key and a second ``[[pin]]`` of one net are refused with the file and place named (``test_misspelled_table_fails``, ``test_unknown_key_fails``, ``test_second_pin_of_one_net_fails``).
   * - RV6
     - Rule-table values are backed by a document only
     - Shown by ``tests/test_kit_deck.py``. Every rule entry of ``rules/sky130.toml`` states its kind and layers and cites a line of ``sky130A_mr.drc``, ``sky130A.lydrc`` or ``sky130A.tech``, and the test compares each of the 76 values with its line at test time. m1_space at 0.135 or 0.145 um fails (``test_value_one_step_off_fails``), as do a rule name the deck lacks and a missing deck file.
   * - RV7
     - hvtp.3 and hvtp.4 are checked by no deck that signoff runs
     - Shown by ``python3 -m knurlcell.hvtp``, which ``make test`` runs on every built cell, and by ``tests/test_hvtp.py``, where an hvtp edge 0.175 um from a gate fails on each of the four sides for both rules and 0.18 um passes. ``signoff/pending`` carries the row ``knurlcell:tool:hvtp``. DRP_AND2_1 has 14 hvt gates under one hvtp band and no standard-Vt pfet.
   * - RV8
     - The .mag round trip compares implants with themselves
     - Shown by ``tests/test_mag_roundtrip.py``. A second Magic run reads the .mag without its mask hints, and every nsdm, psdm, hvtp and npc shape that Magic grows from the device types must lie inside the generator's layer, keep the kit's clearance from devices of the other kind and meet the cell edge or stay a spacing away from it. The review's 5 nm hvtp shift, planted by ``tests/faults/hvtp_shift.patch`` on a copy of the generator, fails it on the mixed-threshold test cell (``test_hvtp_shift_fault``). DRP_AND2_1 passes with no finding.
   * - RV9
     - The output pull-up is the minimum device
     - Shown by the sweep in ``benches/DRP_AND2_1_sizing.md``: the output inverter's pfet is 0.84 um (two fingers), which gains about 70 ps at tt and 150 ps at ss over 0.42 um on the schematic. The extracted worst CLK-to-output rise is 350.5 ps at tt and 728.6 ps at ss, against 379 ps and 766 ps at review.
   * - I24
     - The model drops a risen output before CLK falls
     - Shown by ``tests/test_and2_model.py``: ``cells/DRP_AND2_1.v`` holds a risen output until CLK falls, agrees with the extracted drp333 cell at tt in every sample, and its planted combinational copy is caught.
   * - I25
     - Documents omit the unequal input pins and the input hold
     - Shown in the README (chained cells see unequal loads; inputs stay valid until the output rises) and in ``doc/retarget.md`` (input rails are not held alike).

Review of the retargeter
------------------------

The review of the retargeter found four more cases, RV10 to RV13. RV11 comes with DRP_XOR2_1, and RV12 and RV13 with the keeper-margin bench. The row below says where RV10 stands.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - ID
     - Finding
     - Where the fix is shown
   * - RV10
     - The retargeter takes only layouts that its own generator drew
     - Partly shown. The reading half is shown. The reader takes the outline on 235/4 or 236/0, carries the text on 83/44 and every other layer of the kit's layer map (``rules/sky130_layer_map.toml``, compared with the kit's ``sky130A.lyp`` by ``tests/test_kitmap.py``), gives an unlabelled pin square the port of the label on the shape it touches or of the LEF port that covers it, and lists every problem of a cell (``tests/test_layout.py``: ``test_outline_on_either_layer``, ``test_kit_text_and_marker_are_carried``, ``test_pin_square_takes_the_label_it_touches``, ``test_pin_square_takes_the_lef_port_that_covers_it``, ``test_every_problem_of_a_cell``). Nets are compared as sets of source shapes, so a moved unlabelled net is no change (``test_unlabelled_node_moves_and_matches``), while a gate one grid step longer, an opened net and a joined net each stop the cell with its place. The deliberate test bugs ``retarget_gate_length``, ``retarget_open`` and ``retarget_short`` in ``tests/faults/`` plant these on a copy of the retargeter, and ``test_planted_fault_is_caught`` in ``tests/test_retarget.py`` shows each one refused with nothing written. A run over a folder gives each cell a line, writes every cell that passed, removes every view of one that failed and ends with a summary (``test_folder_run_writes_the_good_cells``). In ``make hd333`` none of the twelve kit cells of the test library stops on a layer, a label or a net name. Four come out (inv_1, inv_4, o21ai_0 and xnor2_1), and of these inv_1, inv_4 and xnor2_1 pass drc, abutment, lvs and lef in ``signoff run signoff/hd333.toml`` (``.ci/run`` on a clean clone of 6272047). The other eight stop in the constraint graphs or on a pin track, and o21ai_0 fails li.5. Each stands in ``signoff/pending`` with its reason. The graph half is not built yet: width, enclosure and extension still bind single rectangles of a polygon, a pair apart on both axes is still given the full rule on one axis, and a gate's L is checked after the solve rather than held by the graph. Across all 437 cells of sky130_fd_sc_hd, 59 come out and the net check stops 25 whose gates came out at L 0.155 to 0.3 um (``reports/kit_survey.md``).
