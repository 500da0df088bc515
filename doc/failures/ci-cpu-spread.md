# CI: the same run costs 197 to 227 CPU minutes

Two runs of `.ci/run` on clean clones of release 0.5, on the same 8-core machine with nothing else of ours running, printed the same figures to the last digit, but took 197.2 and 226.5 CPU minutes (`times`), and the benches' own `cpu_s` summed to 192.5 and 221.5 minutes. Every bench was 10 to 40% slower in the second run, including the phases, ring and TDC benches, whose code had not changed (phases 413 s against 509 s, the bias fault's three model runs 1032 s against 1459 s). A third run, with a flow job sharing the machine, took 222.5.

The cause is the machine's own speed, which moves from run to run, against a run that had been cut to just under the limit: the loop bench's settling run had grown to 176 cycles and the divider had gained its on-the-fly bench in this release. A settling run at reltol 3e-3 and divider runs at a largest step of 8 ps took about a third off each of those benches, which was enough for one run and not for the other.

This is open. The run needs to be about 30 CPU minutes under the limit to hold it; the candidates are listed on the `ci-time` row of signoff/pending and in the README's CPU section.
