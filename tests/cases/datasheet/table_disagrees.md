| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency before trim | at least 9.5, at most 10.5 | 10.45 | MHz | ff_hot | 9.6 | 10.45 | met on the schematic |
| Model against transistors | at most 1 |  | % |  |  |  | not measured |
| Largest deviation over supply and temperature | at most 4 | 3.4 | % | ss_cold | 3.1 | 3.4 | missed on the schematic |
| Sequencer leakage | no limit |  | nW |  |  |  | not measured (stretch) |
| Phase margin, worst of codes 0, 16 and 31 | at least 60 | 64 | deg | ss_cold | 64 | 68 | met on the schematic |
| Comparator offset, sigma | at most 1.2 | 1.3 | mV | tt, sigma of 30 samples | 1.3 | 1.3 | missed on the schematic |
| Picked code, two from either end | at least 2, at most 29 | 28 |  | ss_cold | 4 | 28 | met on the schematic |
