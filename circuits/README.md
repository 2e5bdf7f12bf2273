# Analog blocks

Each block is one subcircuit in its own file, and `tonal_sweep.spice` connects them. The routes between blocks are estimated from the floorplan below, and their loads sit in `wires.spice`, which the top level and the block benches include, so you change a route in that one file.

## Floorplan

Only `div2_cml` is drawn. The other sizes are estimates from each block's largest devices: the filter's eleven 71.6 um capacitor units, the coil's 1 nH winding, the pump's 215 devices with its hv switches, and the logic's 8,452 cells at the flow's 45% utilisation.

| Block | Size (um) | Place |
|---|---|---|
| `coil_pi` | 200 x 200 | top left |
| `vco` | 140 x 110 | right of the coil, core beside its leads |
| `div2_cml` | 101.6 x 59.6, drawn | right of the vco, inputs facing the core |
| `cml2cmos` | 25 x 20 | right of `div2_cml` |
| `out_buffer` | 40 x 25 | right of `cml2cmos`, at the edge where `clk_out` leaves |
| `mmd` | 60 x 40 | under `cml2cmos` |
| `pfd` | 50 x 40 | under `mmd`, the reference pin beside it |
| `charge_pump` | 140 x 100 | under `div2_cml`, left of `pfd` |
| `bias` | 90 x 80 | under the vco, left of the pump |
| `loop_filter` | 310 x 230 | under the coil and `bias`, its input at the pump's corner |
| logic | about 460 x 460 | under the pump, `pfd` and `mmd`, its ports on its top edge |

```
+-----------+--------+----------+----+------+
|           |  vco   | div2_cml |conv| outb |--> clk_out
|  coil_pi  |        +----------+----+------+
|           +------+ |          | mmd  |
|           | bias | |  charge  +------+
+-----------+------+ |  pump    | pfd  |<-- ref_in
|   loop_filter      +----------+------+
|                    |      logic       |
```

## Route capacitance

Every route between blocks is taken on Metal3 at 0.13 fF/um. The kit's Magic extraction rules (`libs.tech/magic/ihp-sg13g2-extract.tech`) give a lone 0.2 um Metal3 line over field 12.0 aF/um2 of area and 31.4 aF/um of fringe on each edge, 65 aF/um in all. The estimate doubles that for the neighbours and the Metal2 and Metal4 crossings of a routing channel. Each length is the path between the pins of the two blocks in the floorplan, and it is written beside its load in `wires.spice`.

The drawn `div2_cml` keeps its own extracted wiring, and only its nets outside the cell (the tank, its outputs and its bias) carry estimates. The reference reaches the logic through a tap on the receiver inside `pfd`, whose parameter `logic_route` takes the route's load, so the route stays off the detector's own reference edge.
