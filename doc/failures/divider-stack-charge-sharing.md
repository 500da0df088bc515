# Divider: charge sharing in the first stage lost a held 0

In the first cut the state flops of cells 0 to 2 had the AOI pull-down as x, m, n, vss (m next to x). A scratch sweep deck at tt, 2.5 GHz, N = 8, with wire load on every node, gave one wrong fb period in four: o2 fell at its clock edge and then crept back to vdd within 0.5 ns. With n2 = 0 the node between the m2 and n2 transistors floated near 0.55 V, and when m2 rose while o1 (the clock of cell 2) was high it dumped that charge onto x, which went from 0 to 0.28 V. That half-opened the second stage, its precharged node drooped and the output stage pulled o2 up again. The fix puts the static n transistor next to x and m next to vss, so the inner node is either part of x (n = 1) or cut off from it (n = 0). The same deck then counted every period at tt and ss.
