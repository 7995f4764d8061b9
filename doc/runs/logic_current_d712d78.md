# Trim loop logic supply current at revision d712d78 (python -m micobal.logic_current, the two points of make logic-current at tt)

The figures are the average current drawn from the logic's own VDD source by the routed
netlist of `trimloop`, simulated on the kit's transistor models with the flow's wire
capacitance. Netlist `/work/main/build/logic/results/ihp-sg13g2/trimloop/base/6_final.v` (463 cells, SHA-256 7babeb477360) and
parasitics `/work/main/build/logic/results/ihp-sg13g2/trimloop/base/6_final.spef` (1.642 pF of wire in total, SHA-256 64889ce757fb)
were used. The q column is the code on Q3..Q0 at the end of the run.

| Corner | Clock | Search | After DONE, CLK running | After DONE, CLK stopped | DONE | q |
|---|---|---|---|---|---|---|
| tt | 16 MHz, cq = 4 | 31.04 uA | 6.26 uA | 61.91 nA | 8.386 us | 1111 |
| tt | 48 MHz, cq = 12 | 91.19 uA | 18.67 uA | 62.77 nA | 7.928 us | 1111 |

## Method

Every cell of `6_final.v` is one instance of its subcircuit in the kit's
`sg13g2_stdcell.spice`, and each net's total capacitance from the SPEF (ground and coupling)
is lumped as one capacitor to VSS. The netlist holds no filler or decap cells (the flow writes them to the DEF only).

EN is held low until the first falling edge of CLK after 200 ns, so every flop starts
reset, then PG and CAL stay high. T3..T0 = 0101 and CMP is held high,
so every bit decides the same way. Inputs come from ideal sources with 100 ps edges
and every output is loaded by 10 fF. The netlist has the cq bus, driven with the setting shown.

Each point is one transient. It runs with CLK free until DONE rises, then ngspice pauses,
gives the CLK source a pulse count that ends it a whole period after a rising edge and at
least 2 us after DONE, and runs on until 1 us after the clock stop. The
currents are averages of the VDD source's current over three windows, which are listed below:

- search: from TH rising (the first bit) to DONE rising,
- CLK running: whole clock periods from at least 0.5 us after DONE to the clock stop,
- CLK stopped: from 0.5 us after the clock stop to the end of the run.

| Corner | Clock | Search | CLK running | CLK stopped |
|---|---|---|---|---|
| tt | 16 MHz | 3.386 to 8.386 us | 8.947 to 10.447 us | 10.947 to 11.447 us |
| tt | 48 MHz | 3.261 to 7.928 us | 8.447 to 9.947 us | 10.447 to 10.947 us |

The current that the CLK source and the other inputs deliver into the cells' input pins is
not included, as it comes from the driving logic, not from the logic's VDD.

Points not run: slow at 16 MHz, slow at 48 MHz, fast at 16 MHz, fast at 48 MHz, slow_cold at 16 MHz, slow_cold at 48 MHz.
