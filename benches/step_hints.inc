* Time-step hints for the logic on transistors: breakpoints 1.0 to 1.75 ns after every clock
* edge. The kit's cell netlists carry no junction areas, and with the default step the flops'
* pass gates overlap at an edge and data races through. The hints are not connected to the macro.
Vhint hint 0 pulse(0 1 {clk_delay + 1n} 0.25n 0.25n 0.25n 250n)
Rhint hint 0 1k
