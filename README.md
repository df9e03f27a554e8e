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
         desfuse_tiltdac ── VTP VTN  (TMAG_A[2:0]) ───────┤   │               │
                                                          ▼   ▼               │
   array: 8 rows x 4 desfuse_tile; tile = 2 x (desfuse_cell + desfuse_restore)│
     ROW_ON[r], TP, TN ─► row r;   read row ─► COLP[7:0], COLN[7:0]           │
                                                          │                   │
 CLK EN RST_N TMAG[2:0] ─► desfuse_seq (SystemVerilog, on VDD) ◄──────────────┘
                           ─► ROW_DATA ROW_MASK ROW_ADDR ROW_VALID KEY KEY_MASK KEY_VALID KEY_ERR
```

## Results

Every figure below is from the schematic with the kit's models (no layout is drawn yet). Each
names the run that made it. Only `SIGNOFF PASS` is signed off; the rows that are not met yet, and
the parts not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

## Quick start

On a fresh machine of this kind, from the project root:

```
make read     # simulates the typical read of row 0 and prints the masked row
make test     # the checks that CI runs, ending with the sign-off run
```

`make read` runs the row bench at the typical corner with two fixed-seed mismatch samples and
prints, for each cell of row 0, its DC threshold and the masked outcome at TMAG = 1 and TMAG = 7.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/desfuse.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| ngspice 45 | Every analog bench, with the IHP SG13G2 models from `$PDK_ROOT/ihp-sg13g2` |
| Verilator | The sequencer inside the row bench, built by ngspice's `vlnggen` script (`make seq`) |
| Icarus Verilog | The sequencer's self-checking bench and reset test |
| Yosys | Synthesis check of the sequencer |
| Python 3 with numpy and pytest | Sizing tables, bench post-processing and their tests |

`.ci/run` installs the Python packages and checks that the rest are present.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One block a file: the five leaf blocks and the tile, row, array and analog levels |
| `rtl/` | The sequencer and its co-simulation wrapper |
| `benches/` | The sign-off benches (plain ngspice decks and short Python commands) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tools/` | The gm/ID and delay sweeps of the kit (`make tables`) |
| `tests/` | Unit tests of the measurements, the sequencer bench and the co-simulation smoke test |
| `doc/` | Sizing tables, block notes, the design review and the design notes |
