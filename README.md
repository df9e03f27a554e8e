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

Run: `signoff run signoff/desfuse.toml`, started by `bash .ci/run` in a fresh clone of commit
ca8d65c on 2026-12-23 (1761 s on 8 cores), on the schematic netlists with the kit's models (its
spec/table.md). Worst is the worst value over the corners and mismatch samples that the row names.
The unstable row is judged on the mean of its four samples: 3.0% at tt, 1.0% at slow and 5.5% at
fast.

| Row | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|
| Masked row 0: kept bits that differ from the DC prediction of their cells, typical (transistors) | at most 0 | 3 |  | tt sample 1 | missed on the schematic |
| Masked row 0: kept bits that differ from the DC prediction of their cells (transistors) | at most 0 | 4 |  | slow sample 1 | missed on the schematic |
| Enable to masked row valid (transistors) | at most 1000 | 765.47 | ns | tt sample 2 | met on the schematic |
| Start-up energy per key bit: VDD energy from enable to masked row 0 valid, over its 8 bits (transistors) | at most 25 | 11.807 | pJ | tt sample 2 | met on the schematic |
| Standby current of the whole analog macro with enable low and IREF left on (transistors) | at most 500 | 42.572 | nA | fast | met on the schematic |
| Systematic offset: absolute tilt that balances the tile in transient with mismatch off, over the mismatch sigma of the winner threshold | at most 0.1 | 0.001 |  | fast | met on the schematic |
| Native unstable bits: zero-tilt sign changes across 1.08-1.32 V and -20-105 C at a fixed process corner; 4 samples of 50 cells = 200 instances (transistors) | at most 5 | 5.5 | % | fast, mean of 4 samples | missed on the schematic |
| Kept bits that differ from their typical value at any supply and temperature after masking, 2,000 instances of the 64-bit macro (model) | at most 1 |  | % |  | not measured |
| Model agreement: the model's three-read outcome (0, 1 or masked) equals the transistor reads', from each cell's thresholds at 1.2 V, -20 C and 105 C; 4 samples of 50 cells = 200 instances per corner | at least 95 |  | % |  | not measured |
| Enable to full 64-bit masked key valid (model and sequencer) | at most 3000 |  | ns |  | not measured |
| Headroom of the header, mirror and neuron stack: how far VDD falls below the corner's before a neuron input current moves 1% (transistors) | at least 100 | 195.93 | mV | slow | met on the schematic |
| Header drop, VDD to VDDA, DC plus dynamic, in the decision window of each read, worst (transistors) | at most 30 | 21.251 | mV | fast sample 2 | met on the schematic |
| Phase margin of every feedback loop (the cell's common-node loop in balance and winner states, each regulated-cascode booster, any bias loop), worst (transistors) | at least 45 | 47.47 | deg | tt | met on the schematic |
| Self-checking bench of the sequencer around the model: failed checks (Icarus) | at most 0 |  |  |  | not measured |
| Reset test: outputs unknown or floating after reset (Icarus) | at most 0 |  |  |  | not measured |
| Sequencer through the kit's stock OpenROAD flow: routing violations | at most 0 |  |  |  | not measured |
| Worst setup or hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  | not measured |
| Worst setup or hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  | not measured |
| Mean inter-instance Hamming distance of the 64-bit key, 2,000 instances (model) | at least 45, at most 55 |  | % |  | not measured (stretch) |
| Masked fraction of the 64-bit key, 2,000 instances (model) | at most 10 |  | % |  | not measured (stretch) |
| Mismatch off, every row 0 cell at balance: bits kept at TMAG = 1, plus-first order (transistors) | at most 0 | 0 |  | tt | met on the schematic |
| Mismatch off, every row 0 cell at balance: bits kept at TMAG = 7, plus-first order (transistors) | at most 0 | 0 |  | tt | met on the schematic |
| Mismatch off, every row 0 cell at balance: bits kept at TMAG = 1, minus-first order (transistors) | at most 0 | 0 |  | tt | met on the schematic |
| Mismatch off, every row 0 cell at balance: bits kept at TMAG = 7, minus-first order (transistors) | at most 0 | 0 |  | tt | met on the schematic |

## Quick start

On a fresh machine of this kind, from the project root:

```
make read     # simulates the typical read of row 0 and prints the masked row
make test     # the checks that CI runs, ending with the sign-off run
```

`make read` runs the row bench at the typical corner, with mismatch off and with one fixed-seed
mismatch sample, and prints, for each cell of row 0, its DC threshold and the masked outcome at
TMAG = 1 and TMAG = 7. It takes about 10 minutes on two cores. `make deadzone CORNER=slow` reads one
isolated cell through a staircase of injected imbalance and prints its dead zone.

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
