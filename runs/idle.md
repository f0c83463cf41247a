# Top plates through the idle entry

When the last reading of a test ends, the controller powers the OTA down and waits with tm still high. The idle bench (`benches/idle.sp`, run by `shemta/idle_bench.py`) simulates the whole converter on the schematic with the extracted array, with a bench-only controller (`benches/idle_controller.sv`) that makes the first reading the test's last one (transition 0, inverted) and ends it after one cycle, so the idle state starts at 2.53 us. It prints the extremes of X and A from the idle entry to 3.5 us.

Command: `make idle` (`signoff sim build/idle/idle.toml idle --corner ss_cold,ff_hot --samples 0`, where build/idle/idle.toml is signoff/shemta.toml with the idle bench added). The earlier controller ran through the same deck with the wrapper compiled against `rtl/controller.sv` of commit a3eab41. Each run took about 380 CPU s.

| Controller | Corner | X min | X max | A min | A max |
|---|---|---|---|---|---|
| a3eab41 (array to 0 with X floating) | ss_cold | -0.317 V | 1.227 V | -0.028 V | 0.961 V |
| a3eab41 | ff_hot | -0.241 V | 1.258 V | 0.003 V | 0.984 V |
| tracking in idle | ss_cold | 0.424 V | 0.676 V | 0.451 V | 0.582 V |
| tracking in idle | ff_hot | 0.478 V | 0.570 V | 0.475 V | 0.532 V |

With the earlier controller the falling edge after the idle entry moved the array from 1111111111 to 0 while X floated, and X went 0.32 V below vssa and 0.06 V above vdda at ss_cold, forward-biasing the junctions of the X switches for as long as tm stayed high. The controller now raises smp in the idle state, so s_cm holds the top plates at vcm and the bottom plates track the input, as they do before the first conversion.
