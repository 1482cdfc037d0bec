# Tests that catch what a mutation draw and two concurrent runs found

A seeded draw of 24 one-line mutants over `src/` (seed 20261221) left three survivors that changed what the tool does while every test passed, and two runs of one step into one run folder spoiled each other's results. This change adds a test that fails on each survivor, gives every unit test a folder of its own, and lets one run at a time hold a run folder.

## Survivors of the mutation draw

Each test was run once against a scratch copy of the project that held the one-line change, where it failed, and on the code as it stands, where it passes.

| change | test | on the change |
|---|---|---|
| the fit's weak-inversion step no longer starts the subthreshold term of a device law at `sub_n = 1.5` | `DeviceLaws.NmosSubthresholdTermEndsOffItsBounds` | inv_1 A and buf_8 A end with `sub_log_i0` and `sub_n` on their bounds, nand4_2 B with `sub_vth` |
| the runner's count of decks served from the cache starts at 1 | `ResultCache.ServedCountsTheDecksFromTheCache` | served 1, 3 and 7 where 0, 2 and 6 were served |
| the arguments of the off-axis level message of a leakage sweep are swapped | `SweepReaders.OffAxisLeakLevelNamesRunFoundAndExpected` | "level 0.9 V where the grid has 0.8 V" for a level of 0.8 V on a grid point of 0.9 V |

The device-law tests hold every subthreshold parameter of the fitted laws of inv_1, buf_8 and nand4_2 off the ends of its range. The project has no bound on a law's rms error over its log-judged points, so the tests print it and do not hold it: 0.108 to 0.122 decades for the NMOS laws and 0.130 to 0.132 for the PMOS laws, against up to 0.174 and 0.199 with the first change.

`DeviceLaws.PmosSubthresholdTermEndsOffItsBounds` fails on the code as it stands, because every PMOS law ends with `sub_vth` at 0 V, the lower end of its range. It stands on `signoff/pending` as `csm:tests/DeviceLaws.PmosSubthresholdTermEndsOffItsBounds`, which narrows the locked row `csm:*` of the current-source model. ctest runs a listed test as `SUITE.NAME.listed_miss`, which passes only while the test fails by an assertion. A listed test that passes fails the run (tried with `Words.OppositeEdge` listed), and a garbled test row stops the configuration.

## Test folders

`tests/unit/test_folder.h` gives each test a fresh folder under a root `stackarc_tests_XXXXXX` made once a process, removes it when the test passes and keeps and names it when the test fails (`TestFolder.*`). The fitted cells that several tests share are built once a process under the same root, and the deck cache that the current-source tests share stays shared.

Two runs of the same 127 file-writing tests at once, in one temp folder (`CheckCsm`, `SpiceRuns`, `LibertyWriter`, `ThreeStateCheck`, `CheckArcs`, `Recognise`, `TieVariants`, `Files`, `ResultCache`, `Config`, `Characterise`, `EnableStart`, `OffCapacitance` and `WritePlayback`), failed 4 tests in one of the runs with the binary of 3d3e239 (`Characterise.SeriesThatFailsAfterItsLastDoublingFailsOnlyItsArc` and three `CheckArcs` tests). Both runs passed with this change.

## One run at a time in a run folder

A runner takes an exclusive `flock` on `run.lock` in its run folder and holds it until it ends. A second runner on the folder, in the same process or another, stops with an error that names the holding process. The characterisation, fit and playback steps take their runner before they remove kept failures or write a file of the cell.

| test | what it holds | on the code without the lock |
|---|---|---|
| `RunFolder.SecondRunnerOnAHeldFolderStops` | a second runner in the process stops and names the process; another folder and a later runner go on | fails |
| `RunFolder.FolderHeldByAnotherProcess` | a runner in a forked process keeps this one out until it ends | fails |
| `RunFolder.CharacteriseIntoAHeldFolderTouchesNothing` | the characterisation of inv_1 (`run_characterise`, the command's body) into a held folder stops, and leaves the earlier `nldm.json` and kept failure in place | fails (also with the lock but the old order, which removed the kept failure first) |

## The review table

`DesignReview.EveryNamedTestExists` reads `doc/design_review.rst` and fails when a unit test, a Python test case or a ctest entry that it names does not run under that name. It found `TieVariants.CountFunctionPinsAndCapacitance`, which ran as `TieVariants.CountFunctionAndPins` and is now named as the table says, and `CheckCsm.ModelOutsideTheCiListIsPrintedAndNeedsNoRow`, which went with the CI list. That row now names the CI sample's findings.

## Runs

| run | commit | machine | command | exit | verdict | wall time |
|---|---|---|---|---|---|---|
| whole library | 01f3ecb | 8 cores | `make check-library` on a fresh clone | 0 | SIGNOFF OPEN | 1389 s (23.2 min) |
| CI sample | 1e1b523 | 2 cores (`taskset -c 0,1`), empty HOME | `bash .ci/run` on a fresh clone | 0 | SIGNOFF OPEN | 1649 s (27.5 min) |

The unit tests went from 410 to 430 (ctest 414 to 434, one of them the listed miss), and all 434 passed in the whole-library run. signoff passed lock, rebuilt, logic, reference and faults (2 of 2) and left liberty (25 of 27) and arcs (435 of 452) open under the same rows as before. The first try of this run, on 7ebd8d9, failed signoff's lock check because the miss stood under a key `tests:` that the locked list does not hold.

The library of 01f3ecb is committed. Its tables are those of the run of ca46efc but for two entries of mux2i_1's A0 to Y `cell_fall` (0.0293768 and 0.0508111 ns against 0.0293767 and 0.050811 ns), which move with the order in which Magic writes the extracted capacitors (`reports/stage_split.md`). Every `csm.json`, `csm.sp`, `csm_fitted.sp` and `playback.csv` is the same as in the run of a33a7f5.

The CI run's phases were 180 s for the tool and `make check-inputs`, 228 s for the sample's library, 354 s for its 16 current-source models, and 886 s for `make check` (434 of 434 unit tests in 170 s, the listed miss among them, and signoff's faults in 468 s). That is 125 s more than the run of 3d3e239. The unit tests took 40 s more. The two new `DeviceLaws` tests, which build the fitted cells each in its own ctest process, took 52 s and 32 s on these two cores. The sample's fit and playback took 43 s more, with no change to their decks.
