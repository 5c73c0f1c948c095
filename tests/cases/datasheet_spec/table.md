| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest clock frequency at which a band sets the line to half a period, between the hop thresholds | at most 1.5 | 1.347 | GHz | fast | 0.8561 | 1.347 | met on the schematic |
| both supplies, loop and four interpolators, in lock | at most 160 | 131.2 | mW | tt fclk=2000000000.0 | 131.2 | 131.2 | met on the schematic |
| static_phase_error | at most 15 | 0.2445 | ps | tt fclk=2000000000.0 | 0.161 | 0.2445 | met on the schematic |
| pi_input_load | at most 0.5 | 0.021862 | fF | tt | 0.021862 | 0.021862 | met on the schematic |
| logic_cases | at least 20 | 20 | cases | tt | 20 | 20 | met |
