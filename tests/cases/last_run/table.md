| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current drawn from vdd with no input | at most 100 | 1.0728 | nA | tt_hot | 0.0083601 | 1.0728 | met |
| whole energy drawn from vdd per spike while firing at 1 kHz | at most 20 | 7.6587 | pJ | tt_hot | 3.9865 | 7.6587 | met |
| rate at 10 nA input over rate at 100 pA input | at least 100 | 119.41 |  | tt_hot | 119.41 | 144.27 | met |
| 1 where the rate rises at every step from 100 pA to 10 nA | at least 1 | 1 |  | tt | 1 | 1 | met |
| sigma/mean of the firing rate at 1 nA input over Monte Carlo, at each of the five corners | at most 0.15 | 0.064937 |  | tt_cold, sigma/mean of 30 samples | 0.041006 | 0.064937 | met |
| input-referred integrated noise of the input mirror, 1 Hz to 10 kHz at 1 nA, as rms share of the bias | at most 5 | 0.36909 | % | tt_hot | 0.35317 | 0.36909 | met |
| cell_area | at most 2000 | 698.52 | um2 | the bounding box of lif_neuron | 698.52 | 698.52 | met |
| rate at 1 nA, lower edge of a factor-of-2 window centred on 1 kHz | at least 707 | 917.48 | Hz | tt_hot | 917.48 | 1020.1 | met (stretch) |
| rate at 1 nA, upper edge of a factor-of-2 window centred on 1 kHz | at most 1414 | 1020.1 | Hz | tt_cold | 917.48 | 1020.1 | met (stretch) |
| interspike-interval sigma/mean at 1 nA with noise sources sized by domlet noise | at most 1 |  | % |  |  |  | not measured (stretch) |
| sigma/mean of the mirror's output over input current at 1 nA, the mirror's 6% share of the rate mismatch, at every corner | at most 0.06 | 0.047057 |  | tt_cold, sigma/mean of 30 samples | 0.03139 | 0.047057 | met |
| sigma/mean of the mirror's output over input current at 1 nA over 300 samples at tt_cold | at most 0.06 | 0.053775 |  | tt_cold, sigma/mean of 300 samples | 0.053775 | 0.053775 | met |
| charge drawn by the membrane between the tt switching point, 0.34 V, and 1.2 V, sized for 1.1 pC | at least 0.9, at most 1.3 | 1.1218 | pC | ff | 1.0993 | 1.1218 | met |
| leak current with vmem at 0.9 V and vlk from a matched diode fed by 48 pA | at least 30, at most 60 | 48.803 | pA | tt_hot | 47.724 | 48.803 | met |
| leak current with vmem at 0.6 V, the switching point | at least 30, at most 60 | 49.274 | pA | tt_hot | 48.22 | 49.274 | met |
| spikes over 50 ms with no input, started 100 mV above the switching point | at most 0 | 0 |  | tt | 0 | 0 | met |
| net current that the cell drives up into vmem held 100 mV above the switching point, in every one of 30 mismatch samples at tt | at least 5 | 39.748 | pA | tt sample 18 | 39.748 | 49.919 | met |
| climb of vmem over 50 ms with no input, started 100 mV above the switching point | at least 1 | 633.56 | mV | tt_hot | 633.56 | 783.87 | met |
| net current that the cell drives up into vmem held 100 mV above the switching point, the leak's margin over the off-currents | at least 20 | 20.129 | pA | tt_hot | 20.129 | 47.633 | met |
| narrower of the spike widths at half supply into 50 fF at 100 pA and 10 nA | at least 137 | 178 | ns | tt_hot | 178 | 221 | met |
| wider of the spike widths at half supply into 50 fF at 100 pA and 10 nA, twice the minimum | at most 274 | 249.06 | ns | tt_cold | 181.97 | 249.06 | met |
| highest point of vmem between the second and third spikes at 1 nA | at least 1170 | 1210 | mV | ff | 1210 | 1214.8 | met |
| highest point of vmem between the second and third spikes at 1 nA at the slow and cold crossing | at least 1170 | 1210.2 | mV | ss temp=-40 | 1210.2 | 1210.2 | met |
| highest point of vmem between the second and third spikes at 1 nA at the fast and hot crossing | at least 1170 | 1213.6 | mV | ff temp=85 | 1213.6 | 1213.6 | met |
| narrower of the spike widths at 100 pA and 10 nA on the five parts wired as the top cell | at least 137 | 177 | ns | tt_hot | 177 | 219 | met |
| wider of the spike widths at 100 pA and 10 nA on the five parts wired as the top cell | at most 274 | 246.56 | ns | tt_cold | 179.58 | 246.56 | met |
| narrower of the spike widths at 100 pA and 10 nA at the fast and hot crossing | at least 137 | 145 | ns | ff temp=85 | 145 | 145 | met |
| wider of the spike widths at 100 pA and 10 nA at the fast and hot crossing | at most 274 | 146.5 | ns | ff temp=85 | 146.5 | 146.5 | met |
| narrower of the spike widths at 100 pA and 10 nA at the slow and cold crossing | at least 137 | 227 | ns | ss temp=-40 | 227 | 227 | met |
| wider of the spike widths at 100 pA and 10 nA at the slow and cold crossing | at most 274 | 269.04 | ns | ss temp=-40 | 269.04 | 269.04 | met |
| leak current with vmem at 0.9 V at the fast and hot crossing | at least 30, at most 60 | 58.193 | pA | ff temp=85 | 58.193 | 58.193 | met |
| leak current with vmem at 0.9 V at the slow and cold crossing | at least 30, at most 60 | 47.529 | pA | ss temp=-40 | 47.529 | 47.529 | met |
| firing rate at 100 pA of input | no limit | 63.486 | Hz | tt | 61.856 | 68.973 | measured (stretch) |
| firing rate at 200 pA of input | no limit | 166.05 | Hz | tt | 161.24 | 175.62 | measured (stretch) |
| firing rate at 500 pA of input | no limit | 468.19 | Hz | tt | 449.58 | 493.07 | measured (stretch) |
| firing rate at 1 nA of input | no limit | 962.11 | Hz | tt | 917.65 | 1024.9 | measured (stretch) |
| firing rate at 2 nA of input | no limit | 1925.9 | Hz | tt | 1827.6 | 2072.2 | measured (stretch) |
| firing rate at 5 nA of input | no limit | 4668.8 | Hz | tt | 4393.9 | 5068.2 | measured (stretch) |
| firing rate at 10 nA of input | no limit | 8859.1 | Hz | tt | 8235.8 | 9755.6 | measured (stretch) |
| output over input current of the input mirror at 1 nA, with its output at 0.9 V | no limit | 1.1745 |  | tt | 1.1682 | 1.1868 | measured (stretch) |
| voltage of the input mirror's diode at 1 nA | no limit | 210.99 | mV | tt | 138.81 | 294.49 | measured (stretch) |
