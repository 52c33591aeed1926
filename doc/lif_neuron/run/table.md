| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current drawn from vdd with no input | at most 100 | 0.87396 | nA | tt_hot | 5.2385e-05 | 0.87396 | met |
| whole energy drawn from vdd per spike while firing at 1 kHz | at most 20 | 7.5983 | pJ | tt_hot | 3.9129 | 7.5983 | met |
| rate at 10 nA input over rate at 100 pA input | at least 100 | 149.75 |  | tt_hot | 149.75 | 162.1 | met |
| 1 where the rate rises at every step from 100 pA to 10 nA | at least 1 | 1 |  | tt | 1 | 1 | met |
| sigma/mean of the firing rate at 1 nA input over Monte Carlo, at each of the five corners | at most 0.15 | 0.083028 |  | tt_cold, sigma/mean of 30 samples | 0.048976 | 0.083028 | met |
| input-referred integrated noise of the input mirror, 1 Hz to 10 kHz at 1 nA, as rms share of the bias | at most 5 | 0.32914 | % | tt_hot | 0.32235 | 0.32914 | met |
| cell_area | at most 2000 | 997.25 | um2 | the bounding box of lif_neuron | 997.25 | 997.25 | met |
| rate at 1 nA, lower edge of a factor-of-2 window centred on 1 kHz | at least 707 | 836.51 | Hz | tt_hot | 836.51 | 928.08 | met (stretch) |
| rate at 1 nA, upper edge of a factor-of-2 window centred on 1 kHz | at most 1414 | 928.08 | Hz | tt_cold | 836.51 | 928.08 | met (stretch) |
| interspike-interval sigma/mean at 1 nA with noise sources sized by domlet noise | at most 1 | 0.10872 | % | tt_cold | 0.084684 | 0.10872 | met (stretch) |
| sigma/mean of the mirror's output over input current at 1 nA, the mirror's 6% share of the rate mismatch, at every corner | at most 0.06 | 0.055579 |  | tt_cold, sigma/mean of 30 samples | 0.037537 | 0.055579 | met |
| sigma/mean of the mirror's output over input current at 1 nA over 300 samples at tt_cold | at most 0.06 | 0.054715 |  | tt_cold, sigma/mean of 300 samples | 0.054715 | 0.054715 | met |
| charge drawn by the membrane between the tt switching point, 0.34 V, and 1.2 V, sized for 1.1 pC | at least 0.9, at most 1.3 | 1.1218 | pC | ff | 1.0993 | 1.1218 | met |
| leak current with vmem at 0.9 V and vlk from a matched diode fed by 48 pA | at least 30, at most 60 | 48.658 | pA | tt_hot | 47.857 | 48.658 | met |
| leak current with vmem at 0.6 V, the switching point | at least 30, at most 60 | 48.828 | pA | tt_hot | 48.053 | 48.828 | met |
| spikes over 50 ms with no input, started 100 mV above the switching point | at most 0 | 0 |  | tt | 0 | 0 | met |
| net current that the cell drives up into vmem held 100 mV above the switching point, in every one of 30 mismatch samples at tt | at least 5 | 41.578 | pA | tt sample 2 | 41.578 | 52.529 | met |
| climb of vmem over 50 ms with no input, started 100 mV above the switching point | at least 1 | 693.76 | mV | tt_cold | 693.76 | 809.98 | met |
| net current that the cell drives up into vmem held 100 mV above the switching point, the leak's margin over the off-currents | at least 20 | 44.686 | pA | tt_hot | 44.686 | 48.24 | met |
| narrower of the spike widths at half supply into 50 fF at 100 pA and 10 nA | at least 137 | 175 | ns | tt_hot | 175 | 215 | met |
| wider of the spike widths at half supply into 50 fF at 100 pA and 10 nA, twice the minimum | at most 274 | 243.45 | ns | tt_cold | 180.07 | 243.45 | met |
| highest point of vmem between the second and third spikes at 1 nA | at least 1170 | 1210.4 | mV | tt_hot | 1210.4 | 1217.3 | met |
| highest point of vmem between the second and third spikes at 1 nA, in each of 30 mismatch samples at every corner | at least 1170 | 1079.9 | mV | tt_cold sample 16 | 1079.9 | 1204.4 | missed (stretch) |
| highest point of vmem between the second and third spikes at 1 nA at the slow and cold crossing | at least 1170 | 1211.7 | mV | ss temp=-40 | 1211.7 | 1211.7 | met |
| highest point of vmem between the second and third spikes at 1 nA at the fast and hot crossing | at least 1170 | 1212.6 | mV | ff temp=85 | 1212.6 | 1212.6 | met |
| narrower of the spike widths at 100 pA and 10 nA on the five parts wired as the top cell | at least 137 | 174 | ns | tt_hot | 174 | 213 | met |
| wider of the spike widths at 100 pA and 10 nA on the five parts wired as the top cell | at most 274 | 242.29 | ns | tt_cold | 178.37 | 242.29 | met |
| narrower of the spike widths at 100 pA and 10 nA at the fast and hot crossing | at least 137 | 147 | ns | ff temp=85 | 147 | 147 | met |
| wider of the spike widths at 100 pA and 10 nA at the fast and hot crossing | at most 274 | 147.42 | ns | ff temp=85 | 147.42 | 147.42 | met |
| narrower of the spike widths at 100 pA and 10 nA at the slow and cold crossing | at least 137 | 223 | ns | ss temp=-40 | 223 | 223 | met |
| wider of the spike widths at 100 pA and 10 nA at the slow and cold crossing | at most 274 | 267.29 | ns | ss temp=-40 | 267.29 | 267.29 | met |
| leak current with vmem at 0.9 V at the fast and hot crossing | at least 30, at most 60 | 57.886 | pA | ff temp=85 | 57.886 | 57.886 | met |
| leak current with vmem at 0.9 V at the slow and cold crossing | at least 30, at most 60 | 47.756 | pA | ss temp=-40 | 47.756 | 47.756 | met |
| net current that the cell drives up into vmem held 100 mV above the switching point at the fast and hot crossing | at least 20 | 49.798 | pA | ff temp=85 | 49.798 | 49.798 | met |
| net current that the cell drives up into vmem held 100 mV above the switching point, in every one of 30 mismatch samples at the fast and hot crossing | at least 5 | 40.762 | pA | ff temp=85 sample 4 | 40.762 | 54.603 | met |
| firing rate at 100 pA of input | no limit | 52.216 | Hz | tt | 50.77 | 55.271 | measured (stretch) |
| firing rate at 200 pA of input | no limit | 145.45 | Hz | tt | 140.66 | 153.99 | measured (stretch) |
| firing rate at 500 pA of input | no limit | 421.53 | Hz | tt | 404.39 | 446.61 | measured (stretch) |
| firing rate at 1 nA of input | no limit | 875.04 | Hz | tt | 836.81 | 928.18 | measured (stretch) |
| firing rate at 2 nA of input | no limit | 1763.2 | Hz | tt | 1680.5 | 1877.1 | measured (stretch) |
| firing rate at 5 nA of input | no limit | 4307.7 | Hz | tt | 4077.2 | 4630.6 | measured (stretch) |
| firing rate at 10 nA of input | no limit | 8228.6 | Hz | tt | 7710.4 | 8959.4 | measured (stretch) |
| mean rate over the jitter bench's intervals at 1 nA, with the device noise sources | no limit | 874.71 | Hz | tt | 836.42 | 928.06 | measured (stretch) |
| output over input current of the input mirror at 1 nA, with its output at 0.9 V | no limit | 1.0518 |  | tt | 1.047 | 1.0566 | measured (stretch) |
| voltage of the input mirror's diode at 1 nA | no limit | 382.58 | mV | tt | 314.67 | 461.12 | measured (stretch) |
