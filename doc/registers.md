# ilcm registers

The register block sits on clk_logic. A write takes effect on the clk_logic edge that samples `reg_write` high. `reg_rdata` is registered: the edge that samples `reg_read` high loads it with the addressed register, and it holds that value until the next read. Addresses are 4 bits and data 16 bits. Bits that no field names read as 0 and ignore writes, and so do the addresses missing from the table.

The straps give the reset values of WARM, BAND, CODE and TRIM, so a part with a stored calibration starts warm without any register access. A cold calibration writes the band, code and trim it finds back into BAND, CODE and TRIM, where software can read them and store them.

## Map

| Address | Name | Access | Field | Bits | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | RW | START | 0 | 0 | writing 1 restarts the sequencer from RESET; reads 0 |
| 0x0 | CTRL | RW | WARM | 1 | cal_valid | warm start: band, code and trim from BAND, CODE and TRIM, no search |
| 0x0 | CTRL | RW | CENTRE | 2 | 1 | run the centring step after slot alignment on a cold start |
| 0x1 | STATUS | RO | STATE | 3:0 | 0 | sequencer state (table below) |
| 0x1 | STATUS | RO | LOCKED | 4 | 0 | the `locked` output |
| 0x1 | STATUS | RO | LOCK_LOST | 5 | 0 | the `lock_lost` output |
| 0x1 | STATUS | RO | CAL_FAIL | 6 | 0 | the `cal_fail` output |
| 0x1 | STATUS | RO | SLOW_GEAR | 7 | 0 | tracking filter in its slow gear |
| 0x1 | STATUS | RO | HOLDS | 12:8 | 0 | holds issued by the last slot alignment |
| 0x1 | STATUS | RO | SLIPS | 15:13 | 0 | slot slips that ended LOCKED since reset or CTRL.START, held at 7 |
| 0x2 | BAND | RW | BAND | 2:0 | cal_band | capacitor bank band, 0 highest frequency |
| 0x3 | CODE | RW | CODE | 9:0 | cal_code | DAC code to start tracking from |
| 0x4 | TRIM | RW | TRIM | 3:0 | cal_trim | replica trim, 0 shortest delay |
| 0x5 | WAITS | RW | START_WAIT | 3:0 | 1 | clk_logic cycles in START |
| 0x5 | WAITS | RW | SETTLE_WAIT | 7:4 | 4 | clk_logic cycles from a band or code change to a count |
| 0x5 | WAITS | RW | LOCK_WAIT | 11:8 | 4 | clk_logic cycles in INJECT, and added to DECISION_WAIT after a code change |
| 0x5 | WAITS | RW | DECISION_WAIT | 15:12 | 4 | clk_logic cycles from a hold or trim step to a decision read |
| 0x6 | CENTRE_ANGLE | RW | CENTRE_ANGLE | 7:0 | 0 | sin θc of the lock range's midpoint in 128ths, two's complement; centring moves the centre code from the edges' midpoint by half their span times this |
| 0x7 | FINE_GAIN | RW | FINE_GAIN | 7:0 | 16 | first fine step in LSB per count |
| 0x8 | LATENCY | RW | LATENCY | 3:0 | 9 | tracking filter's fast-gear step interval in clk_logic cycles (1 to 15) |
| 0x9 | SLOW_K | RW | SLOW_K | 9:0 | 192 | slow-gear accumulator limit |
| 0xA | CENTRE_LIMIT | RW | CENTRE_LIMIT | 15:0 | 1024 | clk_logic cycles allowed in CENTRE |
| 0xB | TRACK_LIMIT | RW | TRACK_LIMIT | 15:0 | 1024 | clk_logic cycles allowed in TRACK |
| 0xC | DAC | RO | DAC | 9:0 | 512 or cal_code | the `dac_code` output |
| 0xD | COUNT | RO | COUNT | 15:0 | 0 | last frequency count (1024 over 256 reference cycles, 16384 over 4096 when on target) |

## Sequencer states

| STATE | Name |
|---|---|
| 0 | RESET |
| 1 | START |
| 2 | BAND_SEARCH |
| 3 | FINE |
| 4 | INJECT |
| 5 | ALIGN |
| 6 | CENTRE |
| 7 | TRACK |
| 8 | LOCKED |
| 9 | CAL_FAIL |

Encodings 10 to 15 are illegal and return to RESET on the next clk_logic edge.

## Notes

START_WAIT defaults to one cycle, so that a warm start reaches tracking within the whole-loop transistor run. Injection helps the oscillator start, and LOCK_WAIT with the first DECISION_WAIT (102 ns) covers lock from any starting phase.

A value of 0 in a wait field waits one cycle. CENTRE_LIMIT and TRACK_LIMIT count from entry into their state; a state that reaches its limit goes to CAL_FAIL.

Writing CTRL with START = 1 keeps the WARM and CENTRE bits of the same write, so a cold restart of a part that came up warm is one write of 0x0005.
