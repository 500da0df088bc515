# CI: the same run costs 197 to 227 CPU minutes

Two runs of `.ci/run` on clean clones of release 0.5, on the same 8-core machine with nothing else of ours running, printed the same figures to the last digit, but took 197.2 and 226.5 CPU minutes (`times`), and the benches' own `cpu_s` summed to 192.5 and 221.5 minutes. Every bench was 10 to 40% slower in the second run, including the phases, ring and TDC benches, whose code had not changed (phases 413 s against 509 s, the bias fault's three model runs 1032 s against 1459 s). A third run, with a flow job sharing the machine, took 222.5.

Cause. The CPU seconds of a simulation on this machine depend on how many of its cores are busy, and `signoff run` kept all eight busy. One deck (the first 15 ns of the loop bench's settling run at tt, 1061 time points, always the same work) was run as 1, 4 and 8 copies at once on the otherwise idle machine, four rounds each: one copy took 16.4 to 18.1 s of user CPU (mean 17.1), four copies 18.5 to 23.6 s a copy (mean 20.7, +21%), eight copies 23.0 to 25.8 s (mean 24.2, +41%). The spread between rounds at the same load (a round of two copies read 17.7 and another 22.7 s) shows that the machine's speed also moves with load that is not ours.

Fix. CI and `make signoff` run at most four benches side by side (`signoff run -j 4`, or fewer cores where the machine has fewer), which the measurement above puts at about 15% less CPU than eight. Beside it, the run was made cheaper where it did work that no row needs: at ff the divider, settling and transistor runs start at the settings that their repeats used, since their first settings stopped there in the earlier CI runs; off the process corners (ss at doubled wire load, ff with passives x1.2) the ring bench reads only the outer bands, which give the range that those rows judge; and the settling run lasts 144 cycles in place of 176, since the filter's integrator no longer winds up while the jump pulls the phase in (note "Loop filter: the integrator wound up while the jump waited and the phase was pulled in"). The next CI run on a clean clone, with all of these, took 176.6 CPU minutes and 56 minutes of wall time, with every row that was met still met.
