=====================
Calibration logic
=====================

1 Design
========

jialna_cal (logic/jialna_cal.sv) runs the successive-approximation search
of the bias code from a 20 MHz clock. A rising edge of en, after a
two-stage synchroniser, starts the search at code 10000. Each of the five
bits takes five cycles (trial, hold, sample, test, decide), and done rises
four cycles after the last decision, 35 to 36 cycles after en. With en low
after done the code and done are held, and a new rising edge starts again
from 10000. A falling en during the search aborts it, with code at 10000
and every other output low. The steps and their timing are given in the
Calibration loop note, section 3.

The logic has the ports below. Every output is registered, and rst_n
clears every register asynchronously.

=========  =========  ==========  ==============================================
Port       Direction  Reset       Function
=========  =========  ==========  ==============================================
clk        in                     20 MHz clock
rst_n      in                     asynchronous reset, active low
en         in                     rising edge starts a calibration
cmp        in                     latch decision, 1 when the vrep step is larger
code[4:0]  out        10000       bias code, trial code during the search
rep_en     out        0           replica and preamplifier enable
track      out        0           replica booster gate tied to its bias
sample     out        0           offset storage phase, falling-edge register
test       out        0           test current on
strobe     out        0           latch evaluates while high
done       out        0           code final and amplifier settled
=========  =========  ==========  ==============================================

2 Testbenches
=============

Three runs judge the logic. They are built and run by logic/Makefile, and
each prints its own count, which the Makefile renames for the sign-off
bench ``logic``.

==================================  =========  =======================
Testbench                           Simulator  Figure
==================================  =========  =======================
bench/logic/jialna_cal_tb.sv        Icarus     icarus_failures
bench/logic/jialna_cal_tb.sv        Verilator  verilator_failures
bench/logic/jialna_cal_reset_tb.sv  Icarus     reset_unknown_outputs
==================================  =========  =======================

2.1 Self-checking testbench
---------------------------

The comparator is modelled as ``code <= target``, so the search must end
on the target. The testbench calibrates to every code from 0 to 31 with en
raised at a different phase of the clock each time, and checks the final
code, more than 34 and at most 36 cycles from en to done, five strobes and five samples, and
that the replica is off and every phase low after done. In every bit it
checks that track falls at least 20 ns before sample rises, that sample
falls at least 20 ns before test rises, that test rises at least 45 ns
before strobe, and that track is high while each trial code settles. It
also checks that the code and done are held with en low, that a second
rising edge recalibrates, and that an abort and a reset mid-search leave
code 10000 with every other output low. The same source runs in Icarus and
in Verilator 5 (``--binary --timing``). Every run stops after 4000 cycles
at most (the sequence takes about 1730), so a stuck run prints no count.

2.2 Reset testbench
-------------------

The reset testbench counts the output bits (code, rep_en, track, sample,
test, strobe and done) that are X or Z, read 1 ns after both edges of the
clock. Counting starts when reset is first asserted and runs to the end,
over these windows:

- reset asserted at power-up, with en and cmp unknown for six cycles and en
  low for two more;
- the ten cycles after reset is released;
- a search on random decisions to done, followed by eight cycles with en
  low;
- a second search, aborted by en falling after 15 cycles, and the twelve
  cycles after it;
- a reset asserted mid-search, with en and cmp unknown while it is
  asserted;
- a search started by en tied high as reset is released, to done.

cmp stands for the set-reset latch behind the StrongARM, which powers up in
either state. It is unknown until the first strobe and for 5 ns after each
rising strobe, and then holds a random decision drawn with the fixed seed
20261. The logic must therefore register cmp only once the latch has
resolved.

3 Planted fault
===============

tests/faults/logic_done_reset.patch removes done from the reset branch of
the sequencer, as if it had been left out when the register was added.
done then powers up unknown and stays unknown through reset and after
reset is released, until the next rising edge of en. Applied to a copy of
the project by the faults check of ``signoff run signoff/jialna.toml``, it
gives the figures below (RTL), and the row logic_reset catches it.

=======================  =============  ==========
Figure                   Without patch  With patch
=======================  =============  ==========
icarus_failures          0              2
verilator_failures       0              0
reset_unknown_outputs    0              42
=======================  =============  ==========

Verilator cannot show the fault, since its registers start at zero. The
self-checking testbench in Icarus sees done unknown at its two checks of
the outputs during reset and just after it.

4 Failures met
==============

4.1 Verilator run without end
-----------------------------

The self-checking testbench waited for done in a named fork of two
branches, each of which disabled the fork. Under Verilator the fork never
joined, so the run printed nothing and went on without end. done is now
polled once a cycle for at most 60 cycles, which checks the same, and a
limit of 4000 cycles ends any stuck run without a count.

No fault of jialna_cal was found by the new testbenches.
