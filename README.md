# Etaram

Etaram is a 2 kb near-threshold SRAM macro for SKY130: 128 words of 16 bits,
read and written at 1 MHz from a 0.55 to 0.65 V array rail (VDD) and retained
at 0.40 V, from 0 to 70 C. Its cell is a decoupled 10T cell whose read port
leaks the same whatever it stores. Each column ends in a static inverter read
buffer whose ground is a virtual ground (VGND) made by a replica read
bitline, so that the buffer's trip point follows the bitline's low level. A
state machine on the node's always-on 1.8 V rail (VDDH) powers the array,
trims the replica at every wake-up and raises READY. The circuits are
hand-written SPICE on the kit's devices; the state machine is SystemVerilog.

## 1. Block diagram

```
                 VDDH (1.62-1.98 V)                              VDD / VDDP (0.40 or 0.55-0.65 V)
 CLK -----> clock buffer, phase generator (etaram_ctrl) -------> precharge, latches, write drivers
 A, WE, EN (VDD) -> etaram_ls -> input latches -> etaram_decoder -> RWL/WWL (0..VDDH) -> 129 x 16 etaram_array
 RST_N, WAKE -> etaram_cal --PWR_ON_WEAK, PWR_ON--------------> power switch in etaram_ctrl, VDD -> VDDP
 READY, CAL_ERR <-   |     --CAL, CAL_WE, CAL_D, CODE_A, CODE_B -> etaram_ctrl, two etaram_vgnd
                     +<-- etaram_ls <-- calibration latches <-- etaram_rbuf on VGNDA / VGNDB
 D (VDD) -> data latches in etaram_wdrv -> WBL/WBLB      RBL -> etaram_rbuf -> output latches -> DOUT
```

## 2. Results

The table gives each row of the specification with the figure of the named
run. Every figure comes from the schematic (estimated wire loads, junction
areas on every device); nothing is drawn or extracted yet, and no figure
comes from the model, which is not built. "CI" means the `signoff run` of
`make test` on 2026-12-21; "sim" means `signoff sim signoff/etaram.toml BENCH
--corner CORNER` on the same day.

| Row | Limit | Figure | Source |
|---|---|---|---|
| function_typical (errors, tt, codes on pins) | 0 bits | 0 bits; access 87.3 ns | schematic, CI |
| function (errors after calibration) | 0 bits | 0 bits at tt, ff_hot, fs_cold and sf_hot; every word reads 0 at ss_cold (pending) | schematic, CI |
| read_access | at most 350 ns | 87.3 ns (tt), 19.1 ns (ff_hot), 188.8 ns (fs_cold), 110.3 ns (sf_hot); not measured at ss_cold (pending) | schematic, CI |
| sensing_margin | at least 50 mV | 172.6 mV (fs_cold) to 296.4 mV (tt); 229.9 mV at ss_cold, where no code reads correctly (doc/failures.rst, note 9) | schematic, CI |
| sensing_margin_mismatch (20 samples, tt) | at least 30 mV | 271.5 mV, lowest of 20 samples | schematic, CI |
| sensing_margin_uncalibrated | reported | 170.0 mV (fs_cold) to 289.1 mV (tt) | schematic, CI |
| sensing_margin_050 (stretch) | at least 50 mV | 146.3 to 248.3 mV at four corners; ss_cold not measured (a read buffer never switched) | schematic, CI |
| hold_snm | at least 40 mV | 129.5 mV (sf_hot) to 156.9 mV (ff_hot) | schematic, CI |
| hold_snm_mismatch (30 samples) | at least 40 mV | 129.5 mV (sf_hot) to 156.9 mV (ff_hot)_MM | schematic, CI |
| retention_leakage (tt, 27 C) | at most 50 pA a bit | 1.67 pA a bit | schematic, CI |
| retention_leakage_hot (stretch, ff, 70 C) | at most 500 pA a bit | 1.67 pA a bit_HOT | schematic, CI |
| active_power (tt, 0.60 V) | at most 5 uW | 2.76 uW (VDDH 2.27 uW) | schematic, CI |
| wakeup_cycles | at most 32 cycles | 25 at tt and ff_hot, codes equal to the trim search's; 99 at ss_cold, where CAL_ERR rose (pending) | schematic, CI |
| wakeup_data_intact | 0 bits | 0 at tt and ff_hot; 128 at ss_cold (pending) | schematic, CI |

Rows that are not met, and parts that are not built, are listed with their
reasons in `signoff/pending`, which CI prints.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

    make array     # the array bench at the typical corner
    make test      # CI's command: unit tests, every sign-off configuration, the pending list

The project needs `signoff`, the project's sign-off command, which judges
every row of `signoff/etaram.limits.toml` over the corners and prints a last
line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the pending list. It also needs ngspice 45 with its XSPICE code
models, Icarus Verilog 13, Python 3.11 and the sky130A kit under
`$PDK_ROOT`. `make test` installs the Python packages that the project
imports (`requirements.txt`).

## 4. Ports and supply domains

The macro's pins are listed below; CAL to QCAL_H connect the state machine,
which sits outside `cells/etaram.spice`.

| Port | Level | Direction | Function |
|---|---|---|---|
| VDD, VSS | | supply | Array rail, 0.55 to 0.65 V active, 0.40 V in retention |
| VDDH | | supply | Always-on 1.62 to 1.98 V rail |
| CLK | VDDH | in | 1 MHz clock; access while high, precharge while low |
| A[6:0], D[15:0], WE, EN | VDD | in | Address, data, write enable, access enable; set up before the rising edge and held 20 ns after it |
| DOUT[15:0] | VDD | out | Read data, valid at most 350 ns after the rising edge, held until the next read |
| PWR_ON_WEAK, PWR_ON | VDDH | in | Narrow and wide power switch, from the state machine |
| CAL, CAL_WE, CAL_D | VDDH | in | Calibration mode, write, data (column j stores CAL_D xor j odd) |
| CODE_A[2:0], CODE_B[2:0] | VDDH | in | Trim codes of the generators of columns 0-7 and 8-15 |
| QCAL_H[15:0] | VDDH | out | Replica-row read data to the state machine |

Every signal that crosses between the two domains is listed below. A VDDH
signal reaches the array domain only on a gate, never on a diffusion.

| Signal | From | To | Crossing |
|---|---|---|---|
| A, WE, EN | node (VDD) | input latches (VDDH) | etaram_ls, input side on VDD |
| QCAL | etaram_rbuf (VDDP) | state machine (VDDH) | etaram_ls, input side on VDD |
| RWL, WWL | decoder (VDDH) | cell gates M7, M9, M10, access devices | gates only |
| PRE_B | etaram_ctrl (VDDH) | precharge pfet gates | gates only |
| LATO, LATOB, LATC, LATCB | etaram_ctrl (VDDH) | nfet pass gates in etaram_rbuf | gates only |
| DLAT, DLATB, WEN, WPH, CWD0, CWD1 | etaram_ctrl (VDDH) | gates in etaram_wdrv | gates only |
| CODE_A, CODE_B | state machine (VDDH) | nfet_01v8 switches in etaram_vgnd | gates only |
| SWW, SWS | etaram_ctrl (VDDH) | power switch gates | gates only |

## 5. Verification and CPU time

The benches are plain ngspice decks under `benches/`, except the function,
wake, leakage and power benches, which are commands in `measure/` that run
several decks. They are listed below.

| Bench | Circuit and sequence | Figures |
|---|---|---|
| array | Rows 0 to 15 of all 16 columns and the replica row, column 0 with its 112 idle rows on one row driver held off, the real predecoders, level shifters, phase generator, precharge, both generators, read buffers and write drivers; codes on pins. Checkerboard and complement written and read back, adjacent rows back to back with inputs changing 100 ns after each edge, then read, idle, write, read | errors, access_ns |
| function | The trim search on the margin circuit, then the array deck at the chosen code | code, errors, access_ns |
| margin | Two columns of 129 cells with opposite data, their generator with six more read buffers, codes 0 to 7 read in turn, then a triangular ramp on each bitline at each code for the static trip points | margin_mv, margin_uncal_mv, code, vgnd_mv, trip_mv and per-code figures |
| snm | One cell at the retention rail, butterfly curves with the write bitlines at VDD and at ground | hold_snm_mv, hold_snm_wbl_low_mv |
| leakage | The whole macro in retention as three decks that hold each device once | leak_pa_per_bit and its parts |
| power | The whole macro at 1 MHz, write and read alternating, as three decks | power_uw and its parts |
| wake | The trim search, then the array deck started in a checkerboard at 0.40 V, the rail step through 100 ohm and 100 pF, and the state machine in d_cosim behind sky130_fd_sc_hd cells | cycles, errors, vdd_min_mv, vddp_max_mv, vddh_peak_ua, last_read_errors |

A deck of the whole macro needs about 16 GB in ngspice, because the kit's
device models carry their bins inside each device's subcircuit, so the
leakage and power benches split the macro into three decks and `make test`
runs at most five simulations at once. Every bench starts its transient with
`uic` from rails and cells set by `.ic`, and runs at reltol 2e-3
(doc/failures.rst, notes 4 and 7). `tools/gen_netlists.py` writes the array netlists and the
array benches (the generated files say so); `tools/gen_wake.py` writes the
wake bench. The Python under `measure/` measures every figure and has its
own tests under `tests/`.

The CPU time of each bench is given below beside the plan's estimate, read
from the process times of the CI run of 2026-12-21 (20:28 to about 22:15 on
eight cores, `make test` with five simulations at once). The kit's device
models make every device evaluation several times dearer than the plan's
2.2 us, so the CI run is close to its two-hour limit.

| Bench | Plan estimate | This design at tt |
|---|---|---|
| array | 16 min | about 27 min |
| function | 18 min | about 32 min a corner |
| margin | 2 min | about 2.5 min a run |
| snm | 10 s | about 5 s a run |
| leakage | 3 min | about 1.5 min |
| power | 5 min | about 3 min |
| wake | 8 min | over 45 min a corner at a 20 ns maximum step; now run at 50 ns, not yet timed |
| whole CI run | 35 min | about 107 min of wall time with five simulations at once |

## 6. Documents

- `doc/design_review.rst`: the review table of the plan.
- `doc/failures.rst`: each design failure met, its cause and fix.
- `doc/tables/`: device tables from `tools/device_tables.py` (generated).
- References: "A 0.2 V, 480 kb Subthreshold SRAM With 1 k Cells Per Bitline for
  Ultra-Low-Voltage Computing" (Kim, Liu, Keane and Kim, IEEE Journal of
  Solid-State Circuits, 2008), Sections II-D to II-F.
