* channel bench fixture
.include benches/trim_code.inc

* input drivers and output loads on the bench supply VB
.subckt bench_io CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 PDSRC VB
xpd PDSRC 0 0 VB VB PD sky130_fd_sc_hd__buf_2
xtm 0 0 0 VB VB TM sky130_fd_sc_hd__buf_2
xtpat 0 0 0 VB VB TPAT sky130_fd_sc_hd__buf_2

* committed trim code
vtrim0 trim0_in 0 {vdd*trim_bit0}
vtrim1 trim1_in 0 {vdd*trim_bit1}
vtrim2 trim2_in 0 {vdd*trim_bit2}
xtrim0 trim0_in 0 0 VB VB TRIM0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_in 0 0 VB VB TRIM1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_in 0 0 VB VB TRIM2 sky130_fd_sc_hd__buf_2

* four inverter loads on each output
xclk1 CLK 0 0 VB VB clk_y1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VB VB clk_y2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VB VB clk_y3 sky130_fd_sc_hd__inv_2
xclk4 CLK 0 0 VB VB clk_y4 sky130_fd_sc_hd__inv_2
xdata1 DATA 0 0 VB VB data_y1 sky130_fd_sc_hd__inv_2
xdata2 DATA 0 0 VB VB data_y2 sky130_fd_sc_hd__inv_2
xdata3 DATA 0 0 VB VB data_y3 sky130_fd_sc_hd__inv_2
xdata4 DATA 0 0 VB VB data_y4 sky130_fd_sc_hd__inv_2
.ends bench_io

* supply through the field node, with a sense source at the pin
.subckt chip_supply SRC PIN SENSE
rsup SRC node 100
csup node 0 100p
vsense node PIN 0
.ends chip_supply

* one carrier gap: 125 ns ramps (100 ns from 10 to 90%), 2 us from fall to rise, 90% depth
.func gap(x) {0.9*(min(max(x/125n, 0), 1) - min(max((x - 2u)/125n, 0), 1))}
