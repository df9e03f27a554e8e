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
host sources while EN is high.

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

Every figure below is from the schematic with the kit's models. The two-cell tile is drawn and
judged alone by `signoff/desfuse_tile.toml` (doc/layout.rst), and this table does not use it yet. Only
`SIGNOFF PASS` is signed off; the rows that are not met yet, and the parts not built yet, are listed
in `signoff/pending`. Worst is the worst value over the corners and mismatch samples that the row
names, and margin is its distance from the limit.

The runs behind the figures:

- A: `signoff run signoff/desfuse.toml` by `bash .ci/run` in a fresh clone of commit 7e2d45f
  (tilt step 60 nA), read from its run folders while the run was still going. Rows marked A are
  complete in those folders.
- B: the same in a fresh clone of commit 915c806 (2837 s on 8 cores), whose converter had a 40 nA
  tilt step. The rows marked B do not depend on the tilt step (zero-tilt thresholds, loops, mismatch
  off). Its headroom run gave no value (design notes).

| Row | Limit | Worst | Margin | Corner | Run | Status |
|---|---|---|---|---|---|---|
| Masked row 0: kept bits that differ from the DC prediction of their cells, typical | at most 0 | 0 | 0 | tt, both samples | A | met on the schematic |
| Masked row 0: kept bits that differ from the DC prediction of their cells | at most 0 | 0 | 0 | tt, slow, fast, both samples | A | met on the schematic |
| Enable to masked row valid | at most 1000 ns | 765.6 ns | 234 ns | every sample | A | met on the schematic |
| Start-up energy per key bit, enable to row 0 valid | at most 25 pJ | 11.46 pJ | 13.5 pJ | tt sample 2 | A | met on the schematic |
| Standby current, enable low, IREF on | at most 500 nA | 42.7 nA | 457 nA | fast | A | met on the schematic |
| Systematic offset over the threshold sigma | at most 0.1 | 0.0006 | 0.099 | fast | A | met on the schematic (bisection resolution 0.2 nA; sigma 195, 211 and 171 nA at tt, slow and fast) |
| Header drop in the decision window of each read | at most 30 mV | 24.1 mV | 5.9 mV | fast sample 2 | A | met on the schematic |
| Native unstable bits, mean of 4 samples of 50 cells | at most 5% | 6.5% | -1.5% | fast | B | missed on the schematic (tt 3.5%, slow 3.0%) |
| Phase margin of every feedback loop | at least 45 deg | 45.52 deg | 0.52 deg | slow | B | met on the schematic |
| Headroom of the header, mirror and neuron stack | at least 100 mV | 329.1 mV | 229 mV | slow | A | met on the schematic |
| Mismatch off: bits kept at TMAG 1 and 7, both tilt orders | at most 0 | 0 | 0 | tt, slow, fast | B | met on the schematic, but these rows cannot fail yet (signoff/pending) |
| Model, sequencer-around-model and OpenROAD rows, stretch rows | | | | | | not measured: not built yet |

The row bench also prints the largest VBPC and VBP excursion of the first read: 9.3 to 12.0 mV
and 5.6 to 9.1 mV over the samples of run A.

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
| Icarus Verilog | The sequencer's self-checking bench and reset test |
| Yosys | Synthesis check of the sequencer |
| Python 3 with numpy, pytest, gdstk and klayout | Sizing tables, bench post-processing and their tests, the tile's layout script |
| KLayout, Magic and Netgen | DRC, extraction and LVS of the tile, run by `signoff` |

`.ci/run` installs the Python packages and checks that the rest are present.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One block a file: the five leaf blocks and the tile, row, array and analog levels |
| `rtl/` | The sequencer and its co-simulation wrapper |
| `layout/` | The tile's layout script, its PCell helper and the layout picture (`make layout`) |
| `benches/` | The sign-off benches (plain ngspice decks and short Python commands) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tools/` | The gm/ID and delay sweeps of the kit (`make tables`) |
| `tests/` | Unit tests of the measurements, the sequencer bench and the co-simulation smoke test |
| `doc/` | Sizing tables, block notes, the design review and the design notes |
