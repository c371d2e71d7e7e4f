Design failures
===============

Each entry gives what failed, why, and what was changed.

Logic reset testbench saw unknown outputs
-----------------------------------------

The Icarus reset test drove ``rst_n`` to 0 at time zero. Icarus raises no
falling edge on a signal that starts at 0, so the asynchronous reset waited
for the first clock and every output was unknown before it. The testbenches
now start ``rst_n`` unknown and assert it at 100 ps, as at power-up. The RTL
was not changed.
