.subckt tspc_counter clk early_tap late_tap start nsel0 nsel1 align inj_en sel fbwin div vreg vss
* control inputs
xmpalignb alignb align vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ align inverse
xmnalignb alignb align vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ align inverse
xmpskip6a skip6_s0 nsel0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high when n is 5
xmpskip6b skip6 nsel1 skip6_s0 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high when n is 5
xmnskip6a skip6 nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high when n is 5
xmnskip6b skip6 nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high when n is 5
xmpskip7 skip7 nsel1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high when n is below 7
xmnskip7 skip7 nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high when n is below 7
* one-hot shift, held at bit1 under align: align sets the d inputs for the next clk edge and forces
* the register outputs too, so the aligned state holds even when the ring has not moved under align.
* The clock tap sits high while align stops the ring, so the launch brings no clk edge until a
* period later; holding bit1 puts bit0 N - 1 clk edges after the launch
xmnany0a any0_s0 bit0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bits 0 to 2 set
xmnany0b any0_s1 bit1b any0_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bits 0 to 2 set
xmnany0c any0 bit2b any0_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bits 0 to 2 set
xmpany0a any0 bit0b vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bits 0 to 2 set
xmpany0b any0 bit1b vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bits 0 to 2 set
xmpany0c any0 bit2b vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bits 0 to 2 set
xmnany1a any1_s0 bit3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bits 3 to 5 set
xmnany1b any1_s1 bit4b any1_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bits 3 to 5 set
xmnany1c any1 bit5b any1_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bits 3 to 5 set
xmpany1a any1 bit3b vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bits 3 to 5 set
xmpany1b any1 bit4b vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bits 3 to 5 set
xmpany1c any1 bit5b vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bits 3 to 5 set
* bit0 enters when all bits are clear, never under align
xmpd0a d0_s0 any0 vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pull-up
xmpd0b d0_s1 any1 d0_s0 vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pull-up
xmpd0c d0 align d0_s1 vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pull-up, cleared by align
xmnd0a d0 any0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ any bit set
xmnd0b d0 any1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ any bit set
xmnd0c d0 align vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cleared by align
* bit1 follows bit0, or align
xmpd1a d1 bit0b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shift
xmpd1b d1 alignb vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set by align
xmnd1a d1 bit0b d1_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down, twice the inverter
xmnd1b d1_s0 alignb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down, twice the inverter
xmpd2a d2_s0 bit1b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shift, cleared by align
xmpd2b d2 align d2_s0 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shift, cleared by align
xmnd2a d2 bit1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, cleared by align
xmnd2b d2 align vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, cleared by align
xmpd3a d3_s0 bit2b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shift, cleared by align
xmpd3b d3 align d3_s0 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shift, cleared by align
xmnd3a d3 bit2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, cleared by align
xmnd3b d3 align vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, cleared by align
xmpd4a d4_s0 bit3b vreg vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shift, unused at n of 5
xmpd4b d4_s1 align d4_s0 vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shift, unused at n of 5
xmpd4c d4 skip6 d4_s1 vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shift, unused at n of 5
xmnd4a d4 bit3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, unused at n of 5
xmnd4b d4 align vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, unused at n of 5
xmnd4c d4 skip6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, unused at n of 5
xmpd5a d5_s0 bit4b vreg vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shift, unused below n of 7
xmpd5b d5_s1 align d5_s0 vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shift, unused below n of 7
xmpd5c d5 skip7 d5_s1 vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shift, unused below n of 7
xmnd5a d5 bit4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, unused below n of 7
xmnd5b d5 align vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, unused below n of 7
xmnd5c d5 skip7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift, unused below n of 7
* count bit 0, active low
xmpbit01 bit0_p d0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpbit02 bit0_x clk bit0_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnbit01 bit0_x d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpbit03 bit0_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnbit02 bit0_y bit0_x bit0_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnbit03 bit0_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpbit04 bit0b bit0_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnbit04 bit0b clk bit0_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnbit05 bit0_n bit0_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmpbit06 bit0b alignb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0 clear under align, with no clk edge needed
* count bit 1, active low
xmpbit11 bit1_p d1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpbit12 bit1_x clk bit1_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnbit11 bit1_x d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpbit13 bit1_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnbit12 bit1_y bit1_x bit1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnbit13 bit1_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpbit14 bit1b bit1_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnbit14 bit1b clk bit1_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnbit15 bit1_n bit1_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmnbit16 bit1b align vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit1 set under align, with no clk edge needed
* count bit 2, active low
xmpbit21 bit2_p d2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpbit22 bit2_x clk bit2_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnbit21 bit2_x d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpbit23 bit2_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnbit22 bit2_y bit2_x bit2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnbit23 bit2_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpbit24 bit2b bit2_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnbit24 bit2b clk bit2_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnbit25 bit2_n bit2_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmpbit26 bit2b alignb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2 clear under align, with no clk edge needed
* count bit 3, active low
xmpbit31 bit3_p d3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpbit32 bit3_x clk bit3_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnbit31 bit3_x d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpbit33 bit3_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnbit32 bit3_y bit3_x bit3_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnbit33 bit3_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpbit34 bit3b bit3_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnbit34 bit3b clk bit3_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnbit35 bit3_n bit3_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmpbit36 bit3b alignb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 clear under align, with no clk edge needed
* count bit 4, active low
xmpbit41 bit4_p d4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpbit42 bit4_x clk bit4_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnbit41 bit4_x d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpbit43 bit4_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnbit42 bit4_y bit4_x bit4_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnbit43 bit4_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpbit44 bit4b bit4_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnbit44 bit4b clk bit4_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnbit45 bit4_n bit4_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmpbit46 bit4b alignb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4 clear under align, with no clk edge needed
* count bit 5, active low
xmpbit51 bit5_p d5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpbit52 bit5_x clk bit5_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnbit51 bit5_x d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpbit53 bit5_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnbit52 bit5_y bit5_x bit5_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnbit53 bit5_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpbit54 bit5b bit5_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnbit54 bit5b clk bit5_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnbit55 bit5_n bit5_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmpbit56 bit5b alignb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 5 clear under align, with no clk edge needed
* counted window, a one-cycle pulse, so its dynamic output never holds high
xmpwakea wake_s0 any0 vreg vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next state is bit0
xmpwakeb wake_s1 any1 wake_s0 vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next state is bit0
xmpwakec wake align wake_s1 vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next state is bit0
xmnwakea wake any0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ next state is bit0
xmnwakeb wake any1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ next state is bit0
xmnwakec wake align vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ next state is bit0
xmpwindowd windowd wake vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ window data inverse
xmnwindowd windowd wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window data inverse
* window register
xmpwindow1 window_p windowd vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpwindow2 window_x clk window_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnwindow1 window_x windowd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpwindow3 window_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnwindow2 window_y window_x window_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnwindow3 window_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpwindow4 window window_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnwindow4 window clk window_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnwindow5 window_n window_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmnwindow6 window align vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no window under align, with no clk edge needed
* first-cycle register, high under align and until the first clk edge of the launched ring: it masks
* the counted window in the launch cycle, whose early and late taps still show the stopped ring
xmpfirst1 first_p alignb vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch data pull-up
xmpfirst2 first_x clk first_p vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock gate
xmnfirst1 first_x alignb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch data pull-down
xmpfirst3 first_y clk vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmnfirst2 first_y first_x first_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, fast y discharge
xmnfirst3 first_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate clock foot
xmpfirst4 first first_y vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up
xmnfirst4 first clk first_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output clock gate
xmnfirst5 first_n first_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down
xmpfirst6 first alignb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set under align, with no clk edge needed
* launch latch: hold = align or not (start or keepb), keepb = not hold. align sets it (sel open);
* after align falls it holds until the first rise of stage one (start, a raw ring node), which
* resets it and releases sel two gates later, long before the ring's first feedback edge at T/2
xmpholda hold alignb vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set under align
xmpholdb hold_s0 keepb vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the set state, keepb at the rail side
xmpholdc hold start hold_s0 vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a ring node load; holds the set state until stage one rises
xmnholda hold_t alignb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ no reset under align
xmnholdb hold start hold_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a ring node load; reset by stage one
xmnholdc hold keepb hold_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the reset state
xmpkeepb keepb hold vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast release
xmnkeepb keepb hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sel forced while low
* sel = enable and early and not late, or keep (align or the launch latch), where enable is bit0
* with injection on outside the launch cycle; bit0 and first move only while the early tap is low
* and the late tap high, so a stray edge of them never reaches sel
* injection enable, moved by the logic only while align holds sel, so sel never glitches
xmpinjb inj_enb inj_en vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inj_en inverse
xmninjb inj_enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inj_en inverse
* enable, counted state with injection on, outside the launch cycle
xmpenablea enable_s bit0b vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pull-up, with the early tap at ss
xmpenableb enable_t inj_enb enable_s vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pull-up, with the early tap at ss
xmpenablec enable first enable_t vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pull-up, masked in the launch cycle
xmnenablea enable bit0b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bit0 clear, falls well before the next early tap
xmnenableb enable inj_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection off
xmnenablec enable first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ launch cycle
xmnearlya early_s0 enable vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opening edge, first stage
xmnearlyb earlyb early_tap early_s0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opening edge, first stage
xmpearlya earlyb enable vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ opening edge, first stage
xmpearlyb earlyb early_tap vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ opening edge, first stage
* late pull-up at the rail side, so the opening edge finds the stack node charged
xmpsela sel_s late_tap vreg vreg sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ series pull-up, sized for the mux's select load
xmpselb sel earlyb sel_s vreg sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ series pull-up, sized for the mux's select load
xmpselc sel keepb vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds sel under align
xmnsela sel late_tap sel_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closing edge
xmnselb sel earlyb sel_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes outside the window
xmnseld sel first sel_t vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ releases sel in the launch cycle
xmnselc sel_t keepb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ keep foot
* outputs
xmpfbwinb fbwinb window vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fbwin first stage
xmpfbwinc fbwinb inj_en vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ no detector without injection
xmnfbwinb fbwinb window fbwin_s vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ series pull-down, twice the inverter
xmnfbwinc fbwin_s inj_en vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ series pull-down, twice the inverter
xmpfbwin fbwin fbwinb vreg vreg sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fbwin driver
xmnfbwin fbwin fbwinb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fbwin driver
xmpdivb divb window vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div first stage
xmndivb divb window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div first stage
xmpdiv div divb vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ div driver
xmndiv div divb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ div driver
cw_sel sel vss 4f $ wire estimate
cw_fbwin fbwin vss 4f $ wire estimate
cw_div div vss 10f $ wire estimate, route to the logic
.ends
