Each folder holds the samples.txt that the switches_im3 deck wrote in the named run, copied unchanged.

| folder | run | netlist of insw |
|---|---|---|
| im3_tt | build/switches/runs/im3_sch2_a, tt | schematic |
| im3_slow_cold | build/switches/runs/im3_sch2_a, slow_cold | schematic |
| im3_pex_tt | build/switches/runs/im3_pex_a, tt | extracted |
| im3_pex_slow_cold | build/switches/runs/im3_pex_a, slow_cold | extracted |
