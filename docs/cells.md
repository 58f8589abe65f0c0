# Leaf cells and the block outline

A block is built from four kinds of leaf: the 5TA bitcell `bit5ta` with its
dummy variants, the column's ground-switch slice `assist5ta`, and the well-tap
strap `strap5ta` with its variants. Every leaf is drawn in klayout.db code
(`snetile/layout/`) from the device sizes in `snetile/sizes.py`, so a pitch
follows the sizes and the rules rather than a fixed number. The tiler
(`snetile/tiler.py`) places them on one grid, mirroring neighbours so that
they share diffusion, contacts and wells, and the netlister writes the SPICE
from the same placement and the leaves' device lists.

The pictures below are made by `make pictures` (`scripts/pictures.py`, KLayout
in batch with the kit's `sky130A.lyp` layer colours) from
`build/sram5ta_2x2.gds`, at the chosen sizes. The scale bar is in the lower
left of each.

## Units and rules

Every length is a whole number of nanometres on the kit's 5 nm grid. The
rules a leaf uses are named once in `snetile/tech.py`, each with the name it
has in Magic's `sky130A.tech` and KLayout's `sky130A_mr.drc` (difftap.9,
licon.11, poly.2 and so on). Only the ordinary periphery rules are used: no
SRAM rule (areaid.ce) is drawn anywhere, so the array is as large as logic
rules make it.

## The 5TA bitcell `bit5ta`

| device | type | drain | gate | source | body | W/L (um) |
|---|---|---|---|---|---|---|
| PG1 | pfet | Q | WLB | BL | VDD | 1.00/0.18 |
| PG2 | pfet | QB | WLB | BL | VDD | 1.00/0.18 |
| PD1 | nfet | Q | QB | GND1 | VSS | 1.00/0.18 |
| PD2 | nfet | QB | Q | GND2 | VSS | 1.00/0.18 |
| PR1 | nfet | RBL | QB | RWL | VSS | 0.42/0.15 |

![bit5ta](pictures/bit5ta.png)

The tile is 6.470 um wide and 1.565 um tall. Every diffusion runs up the
column as one stripe with one gate, from left to right:

    N1 (PR1) | N2 (PD1) | nwell: P1 (PG1)  P2 (PG2) | N3 (PD2)

Each stripe ends in a contact that sits on a row edge and is shared with the
mirrored row beside it. The two P stripes have their BL contacts on the bottom
edge (y = 0), joined in li and taken up to the BL line. The N stripes have
their RBL, GND1 and GND2 contacts on the top edge (y = 1.565 um). The inner
contacts carry the storage nodes: the low contact of N2 and the upper contact
of P1 form Q, and those of P2 and N3 form QB, each joined in li. N1's inner
contact is PR1's source, which goes up to the RWL line.

The WLB poly runs along the row across P1 and P2, just above the BL contacts.
Its poly contact sits on the x = 0 edge and is shared with the mirrored
neighbour column. The cross coupling is done in poly over the nwell, above
the short P stripes where there is no diffusion. The QB line is the gate of
PR1 and PD1 and runs right to a pad above P2. The Q line runs left from PD2's
gate to a pad above P1. The two lines pass each other without meeting.

Row lines are met1 (WLB just above the BL pads, RWL above it) and column lines
are met2 (BL between P1 and P2, RBL over N1, GND1 over N2, GND2 over N3). The
nwell stripe runs unbroken up the column and is the pfets' VDD body. The
substrate is the nfets' VSS body. The taps are in the straps, never in the bitcell.

The width is the sum of the device widths and the spacings between them:
235 nm at each edge (poly.8 end cap plus half of poly.2, so that the end caps
of mirrored neighbours stay poly.2 apart), difftap.3 between N1 and N2 and
between P1 and P2, difftap.9 from N diffusion to the nwell, and difftap.8 from
the nwell to P diffusion. The height is set by the poly stack above the P
stripes:

| from y (nm) | to y (nm) | what sets it |
|---|---|---|
| 0 | 585 | half the BL licon, licon.11, the PG gate (180), licon.11, the inner licon, licon.5a |
| 585 | 905 | licon.9 with psdm.5a (235) from P diffusion to the QB pad's licon, half a licon |
| 905 | 1325 | poly.2 between the Q line and the QB pad, and between the Q pad and the QB line |
| 1325 | 1565 | the Q pad's licon, licon.8, half of poly.2 to the edge (the row above has its own Q pad there) |

N1 and N2 hang below the QB line. They must stay licon.14 above the WLB poly
contact, and li.3 from the WLB-to-BL tie that a dummy row draws there. At
these sizes neither binds, so the cell is no taller than its poly stack.

### Dummy variants

The frame surrounds the live cells with dummies, so every live cell sees the
same neighbours as in a large array. A dummy has the same drawing with its
devices tied off, and the netlister lists its devices too.

| leaf | where | ties |
|---|---|---|
| `edge5ta_col` | a frame column, left or right of the array | keeps its row's WLB and RWL, with Q tied to GND1, QB to GND2 and its column lines to VSS |
| `edge5ta_row` | a frame row, below or above the array | no row lines: its WLB poly is cut at the cell edges and tied to BL (PG off), Q to GND1, QB to GND2, RWL to RBL |
| `corner5ta` | where a frame row meets a frame column | the `edge5ta_row` drawing, with every net at VSS |

A dummy column draws no WLB contact of its own. Its poly line is joined to the
live neighbour's, and a contact on its outer edge would stand out of the
block.

## The ground-switch slice `assist5ta`

| device | type | drain | gate | source | W/L (um) |
|---|---|---|---|---|---|
| M1 | nfet | GND1 | W1 | VSS | 5/0.15, one finger |
| M2 | nfet | GND1 | GND1 (diode) | VSS | 35/0.15, 7 fingers of 5.0 |
| M3 | nfet | GND2 | GND2 (diode) | VSS | 35/0.15, 7 fingers of 5.0 |
| M4 | nfet | GND2 | W0 | VSS | 5/0.15, one finger |

![assist5ta](pictures/assist5ta.png)

One slice sits under each live column. It is as wide as the bitcell (6.470 um)
and 8.120 um tall. All 16 fingers form one transistor row stacked up the
column (`snetile/layout/mos.py`), M4 at the bottom and M1 at the top. Each
gate runs across the column, and each source or drain between two gates is
one contact strip shared by both, so the row reads S D S D ... S with VSS on
every other strip. M1 and M2 share their GND1 drains, and M3 and M4 their
GND2 drains. Each device's gates are joined by a poly comb in the column's
left or right margin. The combs alternate sides from one device to the next,
so two different gate nets never share a margin. A finger is 5.0 um wide
because the column leaves 5.28 um of diffusion between the combs' contacts
(licon.14 from each), so each device is drawn in whole fingers of 5.0 um. The
diodes use the switches' finger width, so their width must be a whole count of
it, of the same parity as the switches' count so that the strip between two
devices stays VSS.

The thesis draws all four devices at 20/0.15 um. Here the switches are one
finger and the diodes seven. A write of 1 floats GND1 on M2, and every cell of
the column that holds 0 has its Q tied to GND1, so its QB, the read
transistor's gate, is drained for as long as GND1 floats. A wider diode holds
the floating ground lower, and a narrower switch puts less capacitance and
less of its channel charge on the ground. Both make each write drain less, so
that a cell read after one write into each of the other rows of its column
reads within the RBL limit at every point. They do not stop the loss from
adding up: nothing restores QB but PG2's leakage, so after repeated passes of
writes a stored 0 is read as 1 at sf, 125 C (docs/benches.md, Read after
writes).

Below the row lie a P tap and the VSS met1 rail. Every source strip reaches
VSS on met1 through a spine on the x = 0 edge, which the mirrored neighbour
column shares. The spine runs up to the top face, where the foot strap's VSS
stub meets it. The bottom source strip joins the tap's li instead, which frees
its met1 lane for W0. Each drain strip has a via up to its ground's met2 line.
The diodes M2 and M3 tie their comb contact to the drain beside it in li. W0
runs from M4's comb along the bottom strip's lane to the W0 line, and W1 runs
from M1's comb in li along a track above the row to the W1 line. W1 lies
between GND1 and BL and W0 between BL and GND2, each m2.2 from its
neighbours, so the slice needs no more width than the bitcell.

The height is the row's 16 gates at the contacted pitch (0.15 um gate,
licon.11 on both sides, one licon), the tap below, and the W1 track with its
via pad above. Only VSS shapes touch the slice's left and right edges. The
tap stops 135 nm, half of difftap.3, short of each side edge, while its psdm
and li run to the edge: two slices side by side keep their taps difftap.3
apart, and the first and last slice of a block, which have no slice beside
them, keep psd.5b (0.125 um of psdm round the tap).

## The strap `strap5ta`

The strap is one column wide and 1.800 um tall, and a strap row crosses the
whole block. An N tap in the column's nwell stripe goes to a VDD met1 rail,
and P taps in the substrate on both sides go to a VSS met1 rail. Each P tap
stops 135 nm short of the strap's side edge, as the slice's does, so the taps
of neighbouring straps stand difftap.3 apart and those at the block's left
and right edges keep psd.5b; the P taps' li bars and psdm run to the edge and
merge with the neighbour's. The met2
column lines pass through. Both faces meet a bitcell row edge, whose shared
contacts stand out of the bitcell (diffusion 125 nm, li 85 nm, met1 pads
130 nm, implants 250 nm), so the strap keeps its own shapes clear of them.
The first 250 nm of each face are left to the bitcell's implants, nsd.2 sets
where the substrate's implant turns to psdm (630 nm in), and the tap row with
its licon (60 nm of tap above and below) sits in the middle.

| leaf | used in | adds |
|---|---|---|
| `strap5ta` | live columns of every strap row but the lowest | |
| `strap5ta_tie` | frame columns | column lines tied to VSS, and a via stack that lifts VDD to met3 |
| `strap5ta_foot` | live columns of the lowest strap row | a VSS met1 stub on the x = 0 edge down to the face that meets the assist slice |
| `strap5ta_foot_tie` | frame columns of the lowest strap row | both |

Only the lowest strap has the VSS stub, because over a bitcell row the stub
would come within m1.2 of the row's face pads.

## The block outline

![sram5ta_2x2](pictures/sram5ta_2x2.png)

The grid has rows -1 to R and columns -1 to C, where rows -1 and R are the
frame's dummy rows and columns -1 and C its dummy columns. Row r is mirrored
about x when r is odd, and column c about y when c is odd, so every pair of
neighbours meets face to mirrored face and shares the contacts and wells on
it. Leaves join by abutment only. The tiler draws none of their nets itself,
except the met3 VDD lines over the two frame columns, which join the straps'
VDD rails and run to the block's top.

From bottom to top, a block holds one assist slice under each live column,
the foot strap row, the bottom dummy row, the live rows, and the top dummy
row, with more strap rows where the tap distance needs them. The dummy
columns stand left and right of every row and strap, but not beside the
assist slices.

Straps are placed as sparsely as the kit's latch-up rules LU.2 and LU.3
allow (diffusion less than 15 um from a contacted tap), measured from the
strap's tap licon row, which is 0.815 um from its face. Two straps can have
at most 18 grid rows between them: the farthest diffusion lies midway, in the
face contacts shared by two rows, 14.900 um from either licon row. Above the
last strap at most 8 rows may stand with no strap over them, because the top
row's open face carries its contacts' diffusion 125 nm further out. So a
strap closes the top only where the top run is longer (the 16- and 25-row blocks),
and no strap of a block can be removed without breaking LU.2 or LU.3. Where
no strap closes the top, the outline stands 0.305 um above the top row's tile,
which is how far its nwell reaches. `tests/test_tiler.py` compares these
distances with a measurement on the drawn layout.

### Pins

Each leaf pin has a role in the tiling, which decides the net it joins.

| role | pins | joined across |
|---|---|---|
| col | BL, RBL, GND1, GND2, W0, W1 | every leaf of a grid column |
| row | WLB, RWL | every leaf of a grid row |
| global | VDD, VSS | the whole block |
| node | Q, QB | an inner node that a block may label for probing |

The block's ports, and the inner nets that small blocks label for the
benches, are listed in the README.
