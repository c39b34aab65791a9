# kontrip

kontrip sizes, draws and signs off a current-mode threshold sensor for energy-harvesting chips. The sensor watches
the storage node VSTORE and drops the charge pump's enable PUMP_EN once VSTORE reaches its target. It follows the
sensor of "A Sensing Scheme Utilizing Current-Mode Comparison for On-Chip DC-DC Converter" (Korean, title in
translation), section II.2, equations 1 to 4.

Today the repository holds the first sky130A block, `kontrip_sensor`, sized for a 3.0 V target. The SG13G2 block and
the later benches and views are listed in `signoff/pending`.

## Set-up

```
make        # sizes, draws and signs off the block
make test   # what CI runs: pytest, the sizing against the committed cells, then the whole sign-off
```

`make` creates `.venv` with the packages of `pyproject.toml` and writes everything it builds into `build/`. The
needed tools are ngspice 45, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

| target | does |
|---|---|
| `make cells-sky130` | runs `kontrip size` and rewrites `cells/sky130/` |
| `make layout-sky130` | draws `build/sky130/kontrip_sensor.gds` with Magic |
| `make signoff-sky130` | `signoff run signoff/kontrip_sky130.toml` |
| `make test` | pytest, a check that the committed cells are what the tool writes, and the sign-off |

## Ports

| port | direction | function |
|---|---|---|
| VSTORE | in, supply | storage node, monitored and supplying the sensor |
| VREF | in | 1.2 V reference, gates only |
| PUMP_EN | out | high (at VSTORE) below the target, low above it; drives up to 2 pF |
| VSS | ground | |

## Flow

1. `designs/sensor_3v0.toml` holds the request: target, reference, hysteresis window, reference current, PUMP_EN
   load and the stack bounds.
2. `kits/sky130.toml` holds device names, each model's W and L range, MIM density and a few probe currents per
   corner. `kontrip probe sky130` fills `kits/sky130_probe.sp` from the `[probe]` section and prints that table again.
3. `kontrip size designs/sensor_3v0.toml` compares the taps, sizes the block and writes
   `cells/sky130/kontrip_sensor.json`, `kontrip_sensor.spice` and `bench_params.spice`. These are generated and
   committed. Edit the request or the kit, never the cells.
4. `layout/sky130/kontrip_sensor.tcl` reads the JSON and draws the block with Magic's device generators.
5. `signoff/kontrip_sky130.toml` runs DRC, LVS and extraction, then `benches/dc.sp` at every corner on the extracted
   netlist, the Monte Carlo run and the planted faults of `tests/faults/`.

## Python packages

The project imports numpy, scipy, pandas, jinja2 and spicelib, with pytest for its tests. All are served by PyPI
under these names.
