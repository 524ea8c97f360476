# stress: three attempts

The row asks that no MOS see more than 1.98 V across any two of its terminals (abs(Vgs), abs(Vgd)
or abs(Vds)) over a wake from power-down, an over-range conversion and a normal one at ff_hot,
whose supply is itself 1.98 V. Each figure below is from `signoff sim signoff/gaydiv.toml stress
--corner ff_hot` with scripts/stress.py, on 2026-12-24.

| attempt | change | worst | devices above 1.98 V |
|---|---|---|---|
| 1 | the design as landed (F28) | 2.58 V, bias xms3 (start-up node 0.6 V below vss) | 662 of 821 |
| 2 | bias: start-up pull-up behind a short switch, bleeds and a tail capacitor in the vcm buffer, capacitors on the current pins (F28) | 2.47 V, clkgen NAND3 inner node; bias at most 2.035 V | 674 |
| 3 | clkgen: RC gaps in place of long-L inverter chains, stacks ordered so that no inner node floats at a rail, and-gate cells where both inputs switch (F35); the network's boosters redrawn (F29) | 2.19 V, a clkgen flip-flop's clock inverter | 613 of 781 |

The best figure is 2.19 V (attempt 3, on the whole circuit with the extracted network). After
attempt 3 the worst device of each block is: clkgen 2.19 V, preamp booster 2.19 V, latch 2.16 V,
network 2.13 V, opamp booster 2.13 V and bias 2.035 V.

## What the attempts show

Each attempt removed the faults it aimed at: no node is now held outside the rails for more than
an edge. What is left, in every block, is edge overshoot: an output kicked past its rail by its
own input's edge through the gate-drain capacitance, 20 to 200 mV for tens of picoseconds. With
the supply itself at 1.98 V, any such kick fails the row, so it needs edge shaping throughout the
logic and the boosters, or a supply margin the row does not give. The row stays a listed miss
with its best figure.
