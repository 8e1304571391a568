# Deck size

The wc search narrows its bracket in stages. Each stage runs P separation decks side by side, each deck holding K instances of the cell, and keeps the pair of neighbouring separations whose outcomes change from reject to capture. `bench/deck_size.py` runs these stages for every deck size from one shared bracket down to a fixed width, runs a single-instance bisection over the same width beside them, and reports the CPU time each one took.

## Deck contents

| K | instances per deck | new separations per deck (n) | bracket ends in the deck |
|---|---|---|---|
| 1 | 1 | 1 | none |
| 2 | 2 | 2 | none |
| 3 or more | K | K - 2 | both |

Decks of three or more instances are built by the search's own `stage_separations`. Each of them repeats both bracket ends, so that its outcomes can be checked for monotonic order against them. A deck of one instance is the search's single-instance stage. In a deck of two, repeating both ends would leave no new separation, and `stage_separations` refuses that size. The benchmark therefore gives a deck of two two new separations and no bracket end, and interleaves the 2P new separations across the P decks in the same way as the batch decks. The bisection is K = 1 with P = 1, which places one deck a stage at the bracket's midpoint.

## Counting

A stage places P·n new separations evenly inside the bracket, so the bracket shrinks by a factor of P·n + 1 a stage. The stage count of a row is the smallest number of stages that takes the first bracket to the target width or below, and a record holding any other number of stages is refused.

| figure | how it is made |
|---|---|
| CPU-s per deck | user plus system time of the deck's ngspice process, taken from `getrusage(RUSAGE_CHILDREN)` of the worker process that ran it, before and after the run |
| CPU-s per new separation | total CPU-s of all decks, repeated bracket ends included, over decks × n |
| decks | stages × P |
| wall | sum over the stages of the time from handing the stage's decks to the pool to its last result |

Each worker process runs one ngspice process at a time with one thread, so its child time holds that deck alone. A deck with an instance that settles to neither rail runs once more at twice the stop time, as in the search, and both runs are counted. Finding the first bracket is common to every row and is stated apart from the table.

Each stage is checked by the search's rules. Every repeated end must give its known outcome, and every deck and the stage as a whole must be monotonic in separation. A stage that breaks a rule is logged in the record and the stage goes on from its first reject-to-capture pair, so that every row reaches the same width.

The tables are made from the record file alone. A cost entry that is missing or not a positive finite number, or a stage with the wrong number of decks or instances, fails with the file named.

## Run

The run was made, with `$PDK_ROOT` and `$FLOW_HOME` set to the kit and platform, by

```
taskset -c 6,7 python3 bench/deck_size.py
```

Its defaults are DFFHQNx1_ASAP7_75t_R with rising data at the two corners of `config/ci_sample.toml`, K = 1, 2, 4 and 8 with P = 2, and a bracket of plus and minus 60 ps narrowed to 1e-15 s. The run started on 2026-12-20 at 14:03 UTC and took 1035 s wall. It used two cores (6 and 7, by `taskset`) of the shared eight-core machine, on which other jobs held other cores, and ngspice-45. The checkout was at commit 5692235, whose `bench/deck_size.py` is that of 76dfb40. `config/cells.toml` held an uncommitted `master_subnodes` table, which the separation decks do not read (it was committed as cdf19d6). The record is `build/bench/deck_size.json`, and `bench/deck_size.py --table build/bench/deck_size.json` prints the tables again.

Both corners run the base ladder rung (0.5 ps maximum step, `reltol=1e-3`) and stop 450 ps (0.70 V) and 2000 ps (0.50 V) after the measured clock edge, at 1.3625 ns and 2.9125 ns. The two bisections ran side by side, one on each core, while every other row ran its two decks on the two cores.

Before the run, a one-stage probe of K = 8 at 0.50 V (`--corners tt_0p50v_25c --sizes 8 --depth 10e-12 --no-bisection`) took 62.5 CPU-s a deck, against 5.4 CPU-s a deck for its two single-instance bracket decks. From this the whole benchmark was estimated at about 22 minutes on two cores, so the depth was not cut.

### tt_0p70v_25c

The ends at plus and minus 60 ps straddled the flip. Finding them took 5.1 CPU-s.

| deck | P | instances per deck | new separations per deck | decks (stages x P) | CPU-s per deck | CPU-s per new separation | stages | total CPU-s | wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| K = 1 | 2 | 1 | 1 | 22 (11 x 2) | 2.92 | 2.92 | 11 | 64.3 | 34.2 |
| K = 2 | 2 | 2 | 2 | 16 (8 x 2) | 5.82 | 2.91 | 8 | 93.2 | 49.2 |
| K = 4 | 2 | 4 | 2 | 16 (8 x 2) | 12.06 | 6.03 | 8 | 192.9 | 103.1 |
| K = 8 | 2 | 8 | 6 | 10 (5 x 2) | 24.45 | 4.08 | 5 | 244.5 | 129.0 |
| bisection | 1 | 1 | 1 | 17 (17 x 1) | 2.73 | 2.73 | 17 | 46.4 | 46.8 |

### tt_0p50v_25c

The ends at plus and minus 60 ps straddled the flip. Finding them took 9.0 CPU-s.

| deck | P | instances per deck | new separations per deck | decks (stages x P) | CPU-s per deck | CPU-s per new separation | stages | total CPU-s | wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| K = 1 | 2 | 1 | 1 | 22 (11 x 2) | 5.36 | 5.36 | 11 | 117.9 | 62.0 |
| K = 2 | 2 | 2 | 2 | 16 (8 x 2) | 9.48 | 4.74 | 8 | 151.7 | 79.2 |
| K = 4 | 2 | 4 | 2 | 16 (8 x 2) | 22.22 | 11.11 | 8 | 355.5 | 188.6 |
| K = 8 | 2 | 8 | 6 | 10 (5 x 2) | 54.42 | 9.07 | 5 | 544.2 | 280.3 |
| bisection | 1 | 1 | 1 | 17 (17 x 1) | 5.96 | 5.96 | 17 | 101.3 | 101.7 |

No stage broke the search's rules at either corner down to 1e-15 s. Every repeated end kept its outcome and every deck was monotonic, so the batch noise floor of these decks was not reached at this depth. No deck ran again at twice the stop time.

Deck costs within one row varied by up to about a factor of two. At 0.50 V the four-instance decks took 15.2 to 28.8 CPU-s and the eight-instance decks 41.9 to 65.6 CPU-s, while the single-instance decks took 4.4 to 6.9 CPU-s (2.2 to 3.4 CPU-s at 0.70 V).

## Reading the tables

The cost per new separation does not rank the rows by itself, because the layouts need different numbers of new separations to narrow the bracket by a factor of e. That number is P·n / ln(P·n + 1), which is 1.44 for the bisection, 1.82 for K = 1 with P = 2, 2.49 for K = 2 and K = 4, and 4.68 for K = 8. The total CPU-s to the depth is the figure that compares them. K = 2 at 0.50 V shows the difference, since it is cheaper than K = 1 per new separation (4.74 against 5.36 CPU-s) and dearer in total (151.7 against 117.9 CPU-s).

## Setting

| machine | K | P |
|---|---|---|
| CI, two cores | 1 | 2 |
| release, eight cores | 1 | 2 |

Every batch size needed more CPU than single-instance decks to reach 1e-15 s at both corners (K = 8 took 3.8 and 4.6 times as much, K = 2 1.45 and 1.29 times), and none was faster in wall on two cores, so K = 1. CI runs four searches (two corners, two data edges) and the delay decks at once on its two cores, and the release run hands up to 32 cell, corner and data-edge jobs to a pool of eight, so the pool stays full and total CPU sets the time. There the bisection used 28 % (0.70 V) and 14 % (0.50 V) less CPU than P = 2, and P = 2 reached the depth in 27 % and 39 % less wall when a search had a core to spare. The bisection is not taken all the same, because a stage of one new separation is always monotonic against its two bracket ends, so a search with P = 1 can never find its noise floor. P = 2 is the least P that can, and `config/settings.toml` keeps it.
