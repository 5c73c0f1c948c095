| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest clock frequency at which a band sets the line to half a period | at most 1.5 | 1.3544 | GHz | fast | 0.8621 | 1.3544 | met on the schematic |
| worst deviation of any phase from its ideal spacing | at most 8 | 17.74 | ps | tt sample 1 | 2.991 | 17.74 | missed on the schematic |
| magnitude of the mean phase error in lock | at most 15 | 2.48 | ps | slow fclk=2000000000.0 | 0.161 | 2.48 | met on the schematic |
| added random jitter per phase, an estimate | at most 300 | 902.7 | fs | tt | 457.2 | 902.7 | missed on the schematic (stretch) |
| span of each band from the delay ratio at the window ends | 0.225 to 0.275 | 0.240 | | tt | 0.240 | 0.263 | met on the schematic |
