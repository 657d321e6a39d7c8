# Pin access of the stage cells

Every pin stub of a cell crosses two free Metal3 tracks (`pins.min_access` in `tech/slice.toml`), so
that the block router has two points to reach it from. Design review finding 23 quoted a probe in
which a latch with every device halved came out at 12 sites and every stacked arrangement ran out of
Metal3 tracks for the pin stubs. `pin_access.py` draws the stage cells with the generator at one and
at two access points, at the committed sizes and with halved devices, and routes the library test
block with the cells of each access:

    python3 study/layout/pin_access.py build/pin_access --block

- The halved variants halve the width of the pairs and the tail. The load keeps its 0.5 um finger,
  because half of it (0.25 um) is under the 0.3 um that takes a contact.
- A device's width runs up the row, so halving it shortens the units but does not narrow them.
  Only a unit that stands on another can turn the height into width, so the second table draws the
  halved latch with one unit standing on another.
- The block runs `blocks/libtest` with every cell of the library drawn at that access, one thread.
- Times are of one run on this machine, with another flow running beside it.

## Results

Run of 2026-12-20 19:28:13 UTC to 19:39:27 UTC (`exit 0`). Sites are the drawn width; least
placement is the narrowest width that holds the units, before routing.

| Variant | Cell | Sites | Least placement | Unit positions | Pin rows | Pin set | Net order | Time (s) |
|---|---|---|---|---|---|---|---|---|
| committed | `mcml_buf_1` | 5 | 5 | 281 | 1 | 1 | 2 | 2.4 |
| committed | `mcml_buf_2` | 9 | 9 | 399 | 1 | 1 | 1 | 2.8 |
| committed | `mcml_dlat_1` | 11 | 11 | 832 | 1 | 1 | 1 | 5.2 |
| one access | `mcml_buf_1` | 5 | 5 | 281 | 1 | 1 | 3 | 2.4 |
| one access | `mcml_buf_2` | 9 | 9 | 399 | 1 | 1 | 1 | 2.9 |
| one access | `mcml_dlat_1` | 11 | 11 | 832 | 3 | 1 | 1 | 7.1 |
| halved | `mcml_buf_1` | 5 | 5 | 281 | 3 | 1 | 1 | 1.0 |
| halved | `mcml_buf_2` | 9 | 9 | 399 | 1 | 1 | 1 | 0.9 |
| halved | `mcml_dlat_1` | 12 | 11 | 1432 | 1 | 1 | 3 | 36.4 |
| halved, one access | `mcml_buf_1` | 5 | 5 | 281 | 3 | 1 | 1 | 1.3 |
| halved, one access | `mcml_buf_2` | 9 | 9 | 399 | 1 | 1 | 1 | 1.5 |
| halved, one access | `mcml_dlat_1` | 12 | 11 | 1432 | 1 | 1 | 3 | 54.3 |

Halved latch with stacked units:

| Arrangement | Pin access | Sites | Least placement | Unit positions | Time (s) |
|---|---|---|---|---|---|
| chain on clock pair | 2 | refused: mcml_dlat_1: SD+SDN+HQN+HQ fits nowhere in the row: N+ Activ near the NWell band | | | 1.0 |
| chain on clock pair | 1 | refused: mcml_dlat_1: SD+SDN+HQN+HQ fits nowhere in the row: N+ Activ near the NWell band | | | 0.9 |
| chain on tail | 2 | refused: mcml_dlat_1: nothing found within 6000 unit positions | | | 9.0 |
| chain on tail | 1 | refused: mcml_dlat_1: nothing found within 6000 unit positions | | | 8.7 |
| clock pair on chain | 2 | refused: mcml_dlat_1 does not route within 2 sites past its least placement of 11: the nets do not route (Q) | | | 230.1 |
| clock pair on chain | 1 | refused: mcml_dlat_1 does not route within 2 sites past its least placement of 11: the nets do not route (TAIL, VRFN, Q, SAMPLE) | | | 274.5 |
| tail on clock pair | 2 | refused: mcml_dlat_1: T fits nowhere beside the units before it: Activ near the left edge, GatPoly near the left edge, Metal1 near the left edge, Metal1 to Metal1, an inner strip of TAIL misses the Metal2 tracks | | | 1.2 |
| tail on clock pair | 1 | refused: mcml_dlat_1: T fits nowhere beside the units before it: Activ near the left edge, GatPoly near the left edge, Metal1 near the left edge, Metal1 to Metal1, an inner strip of TAIL misses the Metal2 tracks | | | 1.1 |

Library test block:

| Pin access | Block | Wire length (um) | Vias |
|---|---|---|---|
| 2 | routed clean | 307 | 52 |
| 1 | failed: [ERROR DRT-0085] Valid access pattern combination not found for |  |  |

## Findings

- At the committed sizes the pin-access rule costs the latch no site: it is 11 sites with two access
  points and with one, and 11 is its Activ bound. With one access point the latch took the third
  pair of pin rows instead of the first.
- With halved devices the latch is 12 sites with two access points and with one. Its least placement
  stays 11 sites, because a device's width runs up the row, but no placement of 11 sites that the
  router tried routes within its bounds. The twelfth site is the router's, not the rule's.
- No stacked arrangement draws. The chain is too tall to stand on the clock pair under the NWell
  band. The tail cannot stand on the clock pair, because its VSS strips would cross it in Metal1.
  The clock pair on the chain packs into 11 sites but routes at none of 11 to 13. For the chain on
  the tail the first placement takes 12 sites, and the full search of 11 sites spends the placer's
  6000 unit positions without an answer, so we do not know whether 11 sites hold it.
- With one access point per pin, `detailed_route` finds no access pattern for the stage cells and the
  bias cell together (DRT-0085), and the block does not route. With two it routes clean.
- So the rule costs no site in any arrangement that the generator draws, and a cell that kept fewer
  access points would break the routed block. The rule stays at two.
- Not run: the halved sizes at IB = 10 uA in any bench, other stacked orders, and a block with only
  some cells at one access point.
