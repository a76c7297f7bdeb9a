# Logic

## Wiring to the analog top

| Logic port | Analog top port | Function |
|---|---|---|
| `ref_clk` | `ref` | reference |
| `fb` | `fb` | divided clock |
| `div2` | `div2` | divide-by-2 output |
| `locked` | chip pin | |
| `psel[0]` | `psel` | high tap |
| `psel[1]` | `plow` | low tap |
| `band[2:0]` | `band2` to `band0` | band bank |

## Next section

| `band[2:0]` | `nothing` | a table of another section, not read |
