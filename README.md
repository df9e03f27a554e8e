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
the first 19 to 22 ns of a read (schematic tile in the offset bench of run V, below), so every read
starts balanced and follows its cell's DC threshold.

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

The project's sign-off tool is `signoff` (`signoff help`). Only its last line `SIGNOFF PASS` means
signed off. The rows that are not met and the parts not built yet are listed in `signoff/pending`,
which CI prints.

Every figure below is from run T: `bash .ci/run` on a fresh clone of commit b4039d4 with an empty
HOME. It ended with exit 0 after 5693 s, with `SIGNOFF PASS desfuse` and `SIGNOFF OPEN
desfuse_tile`. The tile's configuration stays open only on the planted fault input_routed_longer,
a listed miss in `signoff/pending`. Run V, the same command on a fresh clone of commit 254b892,
ended with exit 0 after 4102 s and gave the same figure in every row and for every planted fault.
Worst is the worst value over the corners and mismatch samples that the row names, and margin is
its distance from the limit. Schematic means every block
simulated from its netlist, with the cells of rows 2 to 7 as lumped loads and estimated wiring.

| Row | Limit | Worst | Margin | Where | Source |
|---|---|---|---|---|---|
| Kept bits of row 0 that differ from their cells' DC thresholds, typical | at most 0 | 0 | 0 | tt, 2 samples | schematic |
| The same at every corner | at most 0 | 0 | 0 | tt, slow, fast, 2 samples each | schematic |
| Enable to masked row 0 valid | at most 1000 ns | 765.59 ns | 234.41 ns | tt sample 1 | schematic |
| Start-up energy per key bit | at most 25 pJ | 16.14 pJ | 8.86 pJ | tt sample 1 | schematic |
| VDD current in standby, EN low, IREF on | at most 500 nA | 79.10 nA | 420.90 nA | fast | schematic |
| Systematic offset over the threshold sigma | at most 0.1 | 0.0003 | 0.0997 | tt and fast | schematic |
| The same, drawn tile alone | at most 0.1 | 0.0073 | 0.0927 | fast | extracted |
| Native unstable bits, mean of 4 samples of 50 cells | at most 5% | 3.0% | 2.0% | slow | schematic |
| Kept-bit error, 2,000 instances | at most 1% | 0% | 1% | every corner, 4 samples | model |
| Agreement of the model with the transistor reads | at least 95% | 99% | 4% | slow, mean of 4 samples | model |
| Enable to full key valid | at most 3000 ns | 1737 ns | 1263 ns | every corner and sample | model and sequencer |
| Headroom of the supply stack (the winner state keeps less, which this bench does not give) | at least 100 mV | 334.02 mV | 234.02 mV | slow, balance state | schematic |
| Header drop in the decision window | at most 30 mV | 9.76 mV | 20.24 mV | fast sample 1 | schematic |
| Phase margin of every loop | at least 45 deg | 51.02 deg | 6.02 deg | tt | schematic |
| Sequencer bench around the model, failed checks | at most 0 | 0 | 0 | | Icarus |
| Outputs unknown or floating after reset | at most 0 | 0 | 0 | | Icarus |
| Sequencer routing violations | at most 0 | 0 | 0 | | OpenROAD flow |
| Sequencer slack, slow Liberty, 5% derate | at least 0 ns | 0.365 ns | 0.365 ns | | OpenROAD flow |
| Sequencer slack, fast Liberty, 5% derate | at least 0 ns | 0.123 ns | 0.123 ns | | OpenROAD flow |
| Inter-instance Hamming distance (stretch) | 45 to 55% | 49.99% | 4.99% | slow sample 1 | model |
| Masked fraction (stretch) | at most 10% | 21.59% | missed by 11.59% | fast sample 4 | model |
| Mismatch off, +J and -J injected: bits kept at TMAG 1 and 7, both read orders | at most 0 | 0 | 0 | every corner | schematic |
| Mismatch off, the same injection: zero reads that decide | at least 8 | 8 | 0 | every corner | schematic |
| Tile DRC, LVS and extraction | clean | clean, 5713.1 um2, 876.5 fF of wiring | | | extracted |

Run T caught the planted faults compensation_on_rail (phase margin 33.63 deg at tt, schematic),
agree_without_decided (1206 failed checks, Icarus) and input_beside_equalizer (offset 0.46 to 0.69
sigma, extracted). It did not catch input_routed_longer. The row bench also prints the largest VBPC
and VBP excursion of the first read. In run T these were 9.5 to 13.2 mV and 3.7 to 7.4 mV
(schematic).

## Quick start

On a fresh machine of this kind, from the project root:

```
make read     # simulates the typical read of row 0 and prints the masked row
make test     # the checks that CI runs, ending with the sign-off run
```

`make read` runs the row bench at the typical corner, with mismatch off and with two fixed-seed
mismatch samples, and prints, for each cell of row 0, its DC threshold and the masked outcome at
TMAG = 1 and TMAG = 7. In run V these three runs took 13 to 15 minutes each, with eight runs
sharing the machine's eight cores.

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
