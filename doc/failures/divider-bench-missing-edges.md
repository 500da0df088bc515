# Divider bench: a divider that dropped edges stopped the bench

With the modulus fault planted (cell 2 taking its modulus bit from n1), the divider bench stopped with "N = 10 gave 3 divided edges" at every corner in the CI run, so `divider_count` printed no value and the fault counted as a crash, not a catch. The count itself was already right: a period whose edge is missing is a wrong period. Only the delay measurement, which needs the fifth divided edge, raised.

The bench now skips the delay of an N whose divider dropped edges, says so, and keeps the wrong periods in `count_errors`. It still fails when the clock at the divider has fewer edges than the source drove, or when edges are missing and no period was counted wrong. With the fault at tt it prints 16 wrong periods (divider bench, schematic, scratch copy with the patch applied), and the clean divider still prints 0.
