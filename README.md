# desfuse

desfuse is a 64-bit identity-key macro for IHP SG13G2 power-management chips. It is a physical
unclonable function (PUF) that replaces eFuse ID bits. At every enable it wakes, reads its 8 x 8
array of winner-take-all cells row by row at zero, plus and minus tilt, keeps the bits whose three
reads are decided and agree, and delivers each masked row, the first one within 1 us of enable.
Then the host powers it down.

Each cell is a Sekerkiran regulated-cascode two-neuron winner-take-all fed by a wide-swing cascode
PMOS mirror pair (A Low Bit Instability CMOS PUF Based on Current Mirrors and WTA Cells, Sections 2
and 3). Mirror and input-device mismatch picks the winner. The cell's common node is level-shifted
so that the neuron stack fits a 1.08 V supply, and every bias derives from a 2 uA reference that the
host sources while EN is high. The two input nodes of a cell are shorted while it is off and for
the first 10 to 13 ns of a read, so every read starts balanced and follows its cell's DC threshold.

```
 VDD ─┬──────────────────────────────────────────────────────────────────────┐
      │ desfuse_header: long-L PMOS header, column pull-ups, clamps  PWR_ON ◄ seq
      └─► VDDA ──────────────────────────────────────────────┐               │
 IREF ─► desfuse_bias ── VBP VBPC VBN VBNC VBST, BIAS_OK ─┐   │               │
         desfuse_tiltdac ── VTP  (TMAG_A[2:0]) ───────────┤   │               │
                                                          ▼   ▼               │
   array: 8 rows x 4 desfuse_tile; tile = 2 x (desfuse_cell + desfuse_restore)│
     ROW_ON[r], TP, TN ─► row r;   read row ─► COLP[7:0], COLN[7:0]           │
                                                          │                   │
 CLK EN RST_N TMAG[2:0] ─► desfuse_seq (SystemVerilog, on VDD) ◄──────────────┘
                           ─► ROW_DATA ROW_MASK ROW_ADDR ROW_VALID KEY KEY_MASK KEY_VALID KEY_ERR
```

## Results

Only `SIGNOFF PASS` is signed off; the rows that are not met, and the parts not built yet, are
listed in `signoff/pending`. Worst is the worst value over the corners and mismatch samples that
the row names, and margin is its distance from the limit. The main configuration simulates every
block from its schematic. The tile is drawn, and its own configuration judges it from its
extraction.

The runs behind the figures:

- D: `bash .ci/run` in a fresh clone of commit f672a5d with an empty HOME, stopped by hand after
  53 minutes, inside the main sign-off run. It showed that the unstable row now met its limit, so
  the pending row that listed it would have failed the run. Its circuits differ from the present
  ones only in the equalizer's first inverter, whose minimum size there stalled the read
  transient of slow sample 2 (design notes); the slow figures below are from sample 1 alone.
- R: `signoff sim` of the row bench with two mismatch samples on the equalized cell (commit
  89311c4 at tt and slow, f1bc22a at fast).
- T2: `make tile` (`signoff run signoff/desfuse_tile.toml`) on commit f1bc22a, `SIGNOFF PASS`.
- C: `bash .ci/run` in a fresh clone of commit e94f426, on the cell before the equalizer.
- E: `bash .ci/run` in a fresh clone of commit 0e6c188, started at the end of the previous work.
  The row figures marked E are from its six mismatch samples (run folder
  build/signoff/desfuse/spec/row), read while the rest of the run was still going. Its cell has
  the two-inverter equalizer and its header is 120 um with 15 pF; the present cell has three
  inverters and the header 240 um with 45 pF (commits fe376a7 and 00f288c), so the figures of
  runs C, D, E and R are of earlier circuits and are not yet remeasured on the present ones.
- T3: `signoff run signoff/desfuse_tile.toml -j 2` on commit 34d982d (the present tile): DRC, LVS
  and extraction pass, 5716.1 um2; offset over sigma 0.0020, 0.0013 and 0.0072 at tt, slow and
  fast; the fault input_beside_equalizer is caught (0.38 to 0.56) and input_routed_longer is not
  (0.0455 at fast, listed in signoff/pending), so the verdict is SIGNOFF FAIL without the pending
  list's row and OPEN with it.
- L: `signoff sim` of the loop bench with the tile's layout key on commit 28ec646, which adds the
  drawn wiring of each cell net: 52.52, 53.18 and 54.30 deg at tt, slow and fast.

| Row | Limit | Worst | Margin | Corner | Run | Status |
|---|---|---|---|---|---|---|
| Masked row 0: kept bits that differ from the DC prediction of their cells, typical | at most 0 | 0 | 0 | tt, both samples | E | met on the schematic |
| Masked row 0: kept bits that differ from the DC prediction of their cells | at most 0 | 0 | 0 | every corner, both samples | E (also R) | met on the schematic |
| Enable to masked row valid | at most 1000 ns | 765.5 ns | 234.5 ns | slow sample 2 | E | met on the schematic |
| Start-up energy per key bit, enable to row 0 valid | at most 25 pJ | 11.30 pJ | 13.70 pJ | tt sample 2 | E | met on the schematic (16.25 pJ at fast) |
| Standby current, enable low, IREF on | at most 500 nA | 42.7 nA | 457 nA | fast | C | met on the schematic before the equalizer; not remeasured |
| Systematic offset over the threshold sigma | at most 0.1 | 0.0003 | 0.0997 | tt and fast | D | met on the schematic (sigma 363, 397 and 312 nA at tt, slow and fast) |
| Header drop in the decision window of each read | at most 30 mV | 21.7 mV | 8.3 mV | fast sample 2 | E | met on the schematic |
| Native unstable bits, mean of 4 samples of 50 cells | at most 5% | 4.0% | 1.0% | fast | D | met on the schematic (tt 2.0%; slow 4 and 2% in the two samples that finished) |
| Phase margin of every feedback loop | at least 45 deg | 51.02 deg | 6.02 deg | tt | D | met on the schematic cell, before the three-inverter equalizer; the drawn wiring enters the loop bench only with the tile's layout key (row L below) |
| Headroom of the header, mirror and neuron stack | at least 100 mV | 326.1 mV | 226 mV | slow | D | met on the schematic |
| Mismatch off, +J and -J injected (I_dz 20 nA): bits kept at TMAG 1 and 7 | at most 0 | 0 | 0 | tt, slow, fast, plus first | R | met on the schematic |
| Mismatch off, +J and -J injected: zero reads that decide | at least 8 | 8 | 0 | tt, slow, fast, plus first | R | met on the schematic |
| Tile: DRC, LVS, extraction | clean | clean, 5716.1 um2 | | | T3 | passed |
| Tile: systematic offset over sigma, extracted tile alone | at most 0.1 | 0.0072 | 0.0928 | fast | T3 | met on the extraction; input_beside_equalizer caught, input_routed_longer not caught (signoff/pending) |
| Phase margin with the drawn tile's wiring | at least 45 deg | 52.52 deg | 7.52 deg | tt | L | met with the extracted wiring as capacitors to ground; the row bench still runs the schematic tile (signoff/pending, tile-in-row) |
| Model, sequencer-around-model and OpenROAD rows, stretch rows | | | | | | not measured: not built yet |

The row bench also prints the largest VBPC excursion of the first read: 9.5 to 11.0 mV over the
mismatch samples of run E (21.3 mV in fast sample 2 of run D, with the minimum-size inverter).

## Quick start

On a fresh machine of this kind, from the project root:

```
make read     # simulates the typical read of row 0 and prints the masked row
make test     # the checks that CI runs, ending with the sign-off run
```

`make read` runs the row bench at the typical corner, with mismatch off and with two fixed-seed
mismatch samples, and prints, for each cell of row 0, its DC threshold and the masked outcome at
TMAG = 1 and TMAG = 7; one row run took about 12 minutes on one core here.

These targets run outside CI and their results are recorded in `doc/`:

| Target | What it does |
|---|---|
| `make layout` | draws the two-cell tile into `build/gds/desfuse_tile.gds` (gdstk and the kit's KLayout PCells) |
| `make tile` | `signoff run signoff/desfuse_tile.toml`: DRC, LVS, extraction and the offset row of the drawn tile (also part of `make test`) |
| `make model CORNER=slow` | the model bench at one corner with two mismatch samples: terms, kept-bit error, agreement and key time (doc/model.rst) |
| `make plots MODEL_RUN=folder` | the datasheet's plots and key metrics from one sample's folder of the model bench (needs matplotlib) |
| `make flow` | the sequencer through the kit's OpenROAD flow at slow and fast (doc/flow.rst) |
| `make deadzone CORNER=slow` | reads one isolated cell through a staircase of injected imbalance and prints its dead zone |
| `make thresholds CORNER=slow` | bisects the transient thresholds of a tile cell at five read positions and prints I_dz and the history shift (doc/cell.rst) |
| `make crossings` | runs each block's shortest bench at the four crossings of the supply and temperature ranges (doc/crossings.rst) |

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/desfuse.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| ngspice 45 | Every analog bench, with the IHP SG13G2 models from `$PDK_ROOT/ihp-sg13g2` |
| Verilator | The sequencer inside the row bench, built by ngspice's `vlnggen` script (`make seq`) |
| Icarus Verilog | The sequencer's self-checking bench and reset test around the array model, and the model bench's key draws |
| Yosys | Synthesis check of the sequencer |
| OpenROAD with its flow scripts (`$FLOW_HOME`) | The sequencer's placement, routing and timing at the slow and fast corners |
| Python 3 with numpy, pytest, gdstk, nistrng and klayout | Sizing tables, bench post-processing and their tests, the key metrics and their NIST SP 800-22 battery, the tile's layout script |
| matplotlib | The datasheet's plots (`make plots`, outside CI) |
| KLayout, Magic and Netgen | DRC, extraction and LVS of the tile, run by `signoff` |

`.ci/run` installs the Python packages and checks that the rest are present.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One block a file: the five leaf blocks and the tile, row, array and analog levels |
| `rtl/` | The sequencer and its co-simulation wrapper |
| `model/` | The real-number array model, its testbench around the sequencer, and the key metrics |
| `flow/` | The sequencer's OpenROAD flow script and constraints |
| `layout/` | The tile's layout script, its PCell helper and the layout picture (`make layout`) |
| `benches/` | The sign-off benches (plain ngspice decks and short Python commands) |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tools/` | The gm/ID and delay sweeps of the kit (`make tables`), the area estimate and the datasheet plots |
| `tests/` | Unit tests of the measurements, the model bench and the metrics, the sequencer benches, the planted faults and the co-simulation smoke test |
| `doc/` | The datasheet, sizing tables, block notes, the model and flow guides, the design review and the design notes |
