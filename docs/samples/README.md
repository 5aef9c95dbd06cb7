# Samples: what wrote each file

| files | run | commit |
|---|---|---|
| `ilbend_spine_tt.lib`, `ilbend_cells_tt.lib`, `ilbend_spine.sdc`, `ilbend_spine.v`, `ilbend_spine_top.v`, `ilbend_spine_flat.sdf`, `ilbend_spine_hier.sdf`, `ilbend_spine_ladder.spef`, `ilbend_spine_pi.spef`, `ilbend_spine_pi.spice`, `report.md` | `python -m ilbend run tests/cases/macros/spine.yaml --out OUT --workers 6 --cache CACHE` from the repository's folder; every item passed and was written | 1e68e5a (CACHE held results of runs of the same decks earlier the same day; 1 ngspice run started). Against 0b659a5 the SPEF, SDF, Verilog, SDC and cells' Liberty are the same bytes; the macro's Liberty changed in its input pin capacitances (they now hold the macro's top-level wiring) and report.md gained the independent deck's table |
| `cells/ilbend_cells_tt.lib`, `cells/report.md` | `python -m ilbend cells --out OUT --workers 2` (the spec's six cells, extracted netlists, tt): five cells written; isobufsrc_8 left out (its kit-table median at the kit's own index points: A->X fall_transition 10.4 %, SLEEP->X cell_fall 10.0 %; `NOT_YET_MET.md`) | 0b659a5 (the Liberty is the same bytes as at 02bcd27) |
| `flavours.md` | `python -m ilbend family tests/cases/macros/family --out OUT --workers 2` | 0b659a5 |
| `bode_res_high_po_2p85.png` | the Bode magnitude of ladder, pi and one kit instance of res_high_po_2p85's line, written by `ilbend.line.write_bode` (`ilbend/pictures.py`); no command of Ilbend calls it, and the call that wrote this file is not kept | 38829c7 |
| `uturn_potential.png`, `spine_potential.png` | the squares solver's potential maps, written by `ilbend.pictures.potential_samples(OUT, GDS)` on the spine's drawn GDS (tests/test_squares.py::test_potential_pictures_are_small_pngs makes the same call into a temporary folder); no command of Ilbend writes them into a folder of yours | 6bbaeac |

The three runs at 0b659a5 took their ngspice results from the cache (`ILBEND_CACHE`) that a CI run of
the tests at b67f32e had filled (a result is keyed by its deck's text); the AC pin-capacitance decks,
changed since, ran again (`ngspice runs started` in run.json: 7 for the spine, 12 for the cells, 0 for
the family). No file here holds a machine path: the kit is written as `$PDK_ROOT/sky130A/...`.

At d9410fa (table points 13 to a ngspice run since cf00c8b) the same three commands, each with a fresh
cache and `--workers 6` on cores 2-7, wrote the same bytes as every file above but the pictures: the
spine's Liberty, SPEF, SDF, Verilog, SDC, pi subckt and report.md; the cells' Liberty and report.md;
the family's report.md (= `flavours.md`).
