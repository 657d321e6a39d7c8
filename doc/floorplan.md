# Row height

The row height H of `mcml_site` stays at its first value of 7.56 um (18 tracks of 0.42 um). The plan
allowed a smaller multiple of 0.42 um only if `mcml_sdfr_1` fits, and our estimate below says it does
not. This is a hand estimate made before any sequential cell is drawn. It is replaced by the drawn cell's
figures in plan step 3.

## Estimate of `mcml_sdfr_1`

The cell is a 2:1 MUX stage followed by a master and a slave latch. Each stage has two switching levels
over its own tail, and each latch has a rail-to-rail reset pair with a tail of its own.

| Part | NMOS | PMOS |
|---|---|---|
| MUX (tail, SE pair, D pair, SI pair, loads) | 7 | 2 |
| Master latch (tail, clock pair, D pair, hold pair, loads) | 7 | 2 |
| Slave latch | 7 | 2 |
| Reset pairs with their tails | 6 | 0 |
| Total | 27 | 6 |

The NMOS devices stack in three rows (tails, lower pairs, upper pairs). With 1 um wide devices, each row
takes about 1.6 um including contacts and the space between rows, so about 4.8 um in all. The room
between the VSS rail and the NWell band (less the N+ Activ space to NWell) is about 4.9 um at 7.56 um
and about 4.5 um at 7.14 um, so the three rows do not fit in a 17-track row. The PMOS loads sit in the
2.10 um NWell band.

Along the row, each stage takes about 3 um of upper-pair devices at a contacted poly pitch of about
0.6 um, and the two reset pairs about 1.5 um each, which gives about 12 um of width or about 91 um2.
That is about 1.3 times sg13g2_sdfrbp_1 (68.95 um2).
