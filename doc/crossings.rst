Crossings
=========

1. Corners
----------

Before the corners count as closed, each block's shortest benches run once at the crossings that
the specification's ranges allow. benches/crossings.toml adds seven corners to signoff/refbuf.toml
(every block extracted), and benches/crossings_schematic.toml adds the same seven to
signoff/refbuf_schematic.toml for the saturation bench. Both run by ``make crossings``, outside CI,
without mismatch samples, in both modes where a row has an LP twin. Four corners are listed below;
the three that were added for the level shifter are in section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - AVDD
     - Temperature
     - Passives
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_hot_lowv
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 85 C
     - bcs


2. Results
----------

Run: ``make crossings``, 2026-12-26, at commit e81f401, with refbuf_ibias, refbuf_core and
refbuf_ls extracted from the GDS that ``make gds`` drew there (the saturation rows on the
schematic of the reference and the core). The benches ibias, loop, kick, pdown, wake, startup and ls ran at
all seven crossings; the tables below are written by doc/results.tcl from the run's figures. Every
row was met in both modes, and no block stopped working, so no case was added as a row. An earlier
run (2026-12-25, commit 0fc185d, the reference and level shifters as schematics) met every row
too; its first attempt had stopped in the level shifter's bench at ff_cold_lowav (the document
"Design failures", section 2).

.. include:: crossings_results.rst

.. include:: crossings_schematic.rst

The slowest settling at a crossing, 99.7 ns at ss_hot_hiav (LP 195.4 ns at ss_cold_hiav), stays
under the locked corners' worst, 100.4 ns at ss_hot (LP 197.7 ns at ss_cold). The least UGF in LP,
5.40 MHz at ss_hot_hiav, equals the locked ss_hot's, and the least phase margin, 71.3 deg in LP at
ff_cold_lowav, lies 1.0 deg under the locked corners' least. The load rows at the crossings keep
58.2 deg with 10 pF (ff_cold_lowav).

3. The level shifter at the crossings
-------------------------------------

The level shifter came with three corners more, where the ratio of AVDD to DVDD is extreme. They
are listed below, in benches/crossings.toml with the four above.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - AVDD
     - DVDD
     - Temperature
     - Passives
   * - ss_cold_hiav
     - ss
     - 3.6 V
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot_hiav
     - ss
     - 3.6 V
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold_lowav
     - ff
     - 3.0 V
     - 1.32 V
     - -40 C
     - bcs

The level shifter's rows at all seven crossings are in the table of section 2 (ls_delay, ls_idd,
ls_default). The whole circuit with DVDD at 0 (bench nodvdd, row pd_nodvdd) was run at the seven
crossings by ``signoff sim benches/crossings.toml nodvdd --samples 0``, 2026-12-26, at commit
e81f401 with every block extracted, and drew at most 0.0019 uA (ff_hot_wcs, 1 us ramp); PD stood at
100% of AVDD in every case.

The slowest edge, 2.39 ns, is at ss_hot_hiav and the largest static current, 0.093 uA, at
ss_cold_hiav: the highest AVDD with the lowest DVDD, where the input devices have the least drive
against the PMOS latch. Both stay within their rows with more than twice the margin.
