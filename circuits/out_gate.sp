* output clock gate
.subckt out_gate clk clkb gate_en rst_n por clk_p clk_n vdd vss

* input wires
c_clk_wire clk vss 10f
c_clkb_wire clkb vss 10f
c_enable_wire gate_en vss 5f
c_reset_wire rst_n vss 5f
c_por_wire por vss 5f

* local clock drivers
* the stages driven straight from the buffer's clk and clkb turned its square wave into a sine with 100 ps
* edges at ss, 1.14 V and -40 C. one inverter a side, from the opposite phase, drives every clocked
* device here. with two inverters the local clock lagged by 85 to 100 ps, too much for the latches and
* nands to stay on the buffer's clock, and stretched the high phase by 12 ps.
xm_ck_p ck clkb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u ; about 80 um of gate and 10 fF of wire
xm_ck_n ck clkb vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; about 80 um of gate and 10 fF of wire
xm_ckb_p ckb clk vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u ; matches the ck side
xm_ckb_n ckb clk vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; matches the ck side
c_ck_wire ck vss 10f
c_ckb_wire ckb vss 10f

* enable, cleared by rst_n or por
* both clear the enable at the first master's input, so a reset reaches the gate through
* the same flops as gate_en and no later stage changes between clk edges
xm_porb_p porb por vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; drives the set devices and the nand
xm_porb_n porb por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives the set devices and the nand
xm_take_pa enable_b gate_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand3, one master input
xm_take_pb enable_b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand3
xm_take_pc enable_b porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand3
xm_take_na enable_b gate_en take_a vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; nand3 stack
xm_take_nb take_a rst_n take_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; nand3 stack
xm_take_nc take_b porb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; nand3 stack

* divider clock
* the divide-by-4 takes an inverter of its own from ckb, so that ck and ckb keep the loads that
* set the timing of the latches and nands
xm_dck_p dck ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; 28 um of tspc clock gates; at 6 um the pair divided by 5 at ss and -40 c
xm_dck_n dck ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 28 um of tspc clock gates

* divide-by-4, a johnson pair of tspc flops
xm_da_p1 da_a qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; series pair charges the first node within a dck low at slow, where 1.6 um divided by 5
xm_da_p2 da_x dck da_a vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; series pair
xm_da_n1 da_x qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; light, it loads the other flop
xm_da_p4 da_y dck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; precharge
xm_da_n2 da_y da_x da_b vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; evaluate stack, twice the output stack, so the output barely dips at each rise
xm_da_n3 da_b dck vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; evaluate stack
xm_da_p5 qa da_y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; output stage, lifts qa within dck high at slow
xm_da_n5 qa da_y da_c vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; output stack, holds qa low against its load's coupling while dck is low
xm_da_n6 da_c dck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; output stack
xm_da_clear_x da_x por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; por stops the evaluate
xm_da_set_y da_y porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; por holds the output pull-up off
xm_da_clear qa por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; por holds qa low, so the pair cannot ring with the clock stopped
xm_db_p1 db_a qa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm_db_p2 db_x dck db_a vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm_db_n1 db_x qa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_db_p4 db_y dck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_db_n2 db_y db_x db_b vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xm_db_n3 db_b dck vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xm_db_p5 nb db_y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm_db_n5 nb db_y db_c vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm_db_n6 db_c dck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm_qb_p qb nb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; turns within a quarter period, where 1 um divided by 5 at slow
xm_qb_n qb nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; sized with the pull-up

* divided clock
xm_c4n_p c4n qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; keeps qa's load light
xm_c4n_n c4n qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeps qa's load light
xm_c4b_p c4b c4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 9 um of latch clock gates
xm_c4b_n c4b c4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 9 um of latch clock gates
xm_c4_p c4 c4n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 9 um of latch clock gates and the c4b inverter
xm_c4_n c4 c4n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 9 um of latch clock gates and the c4b inverter

* first synchroniser flop on c4, master transparent while c4 is low
xm_m1_in_p1 m1_a enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; stacked pull-up, light, since the input has half a c4 period
xm_m1_in_p2 m1 c4 m1_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; stacked pull-up
xm_m1_in_n2 m1 c4b m1_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; stacked pull-down
xm_m1_in_n1 m1_b enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; stacked pull-down
xm_m1_fb_p m1_fb m1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; feedback sense, as wide as the keeper
xm_m1_fb_n m1_fb m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; feedback sense
xm_m1_keep_p1 m1_c m1_fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; clocked feedback, twice the input's strength, so the sample regenerates fast
xm_m1_keep_p2 m1 c4b m1_c vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; clocked feedback
xm_m1_keep_n2 m1 c4 m1_d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; clocked feedback
xm_m1_keep_n1 m1_d m1_fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; clocked feedback, twice the input's strength, so the sample regenerates fast
xm_m1_clear m1 por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; por clear, outruns the feedback

* first synchroniser flop, slave
xm_s1_in_p1 s1_a m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; light, it loads the master
xm_s1_in_p2 f1_q c4b s1_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s1_in_n2 f1_q c4 s1_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s1_in_n1 s1_b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s1_fb_p s1_fb f1_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s1_fb_n s1_fb f1_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s1_keep_p1 s1_c s1_fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s1_keep_p2 f1_q c4 s1_c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s1_keep_n2 f1_q c4b s1_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s1_keep_n1 s1_d s1_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s1_set f1_q porb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; por set

* second synchroniser flop on c4
xm_m2_in_p1 m2_a f1_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_m2_in_p2 m2 c4 m2_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_m2_in_n2 m2 c4b m2_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_m2_in_n1 m2_b f1_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_m2_fb_p m2_fb m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_m2_fb_n m2_fb m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_m2_keep_p1 m2_c m2_fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_m2_keep_p2 m2 c4b m2_c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_m2_keep_n2 m2 c4 m2_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_m2_keep_n1 m2_d m2_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_m2_clear m2 por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; por clear
xm_s2_in_p1 s2_a m2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_s2_in_p2 f2_q c4b s2_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_s2_in_n2 f2_q c4 s2_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s2_in_n1 s2_b m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s2_fb_p s2_fb f2_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s2_fb_n s2_fb f2_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s2_keep_p1 s2_c s2_fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s2_keep_p2 f2_q c4 s2_c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_s2_keep_n2 f2_q c4b s2_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s2_keep_n1 s2_d s2_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_s2_set f2_q porb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; por set

* hand-over flop on ck
* the mux passes f2_q only while qa is low, so the flop takes it at the third and fourth ck rise after
* the rise that lifts qa, after f2_q has settled and before it can move again at every corner, and
* recirculates its own output otherwise
xm_take_sel_p take_sel qa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; the mux's select alone, light, so that qa still settles within dck high at slow
xm_take_sel_n take_sel qa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; the mux's select alone
xm_mux_an take take_sel f2_q vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pass gate into a 3.5 um input
xm_mux_ap take qa f2_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pass gate
xm_mux_bn take qa sync2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pass gate
xm_mux_bp take take_sel sync2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pass gate
xm_f2_p1 f2_a take vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; series pair, charges f2_x within ck low at slow
xm_f2_p2 f2_x ck f2_a vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; series pair
xm_f2_n1 f2_x take vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; held off while clk is high
xm_f2_p4 f2_y ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; precharge
xm_f2_n2 f2_y f2_x f2_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; evaluate stack
xm_f2_n3 f2_b ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; evaluate stack
xm_f2_p5 f2_qb f2_y vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; output stage, lifts f2_qb and the third flop's 7 um input within ck high at slow
xm_f2_n5 f2_qb f2_y f2_c vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; output stack
xm_f2_n6 f2_c ck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; output stack
xm_f2_clear f2_qb por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; por clear
xm_f2_keep f2_qb sync2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, holds the off state with clk stopped
xm_f2_out_p sync2 f2_qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; keeper control and the mux's recirculation
xm_f2_out_n sync2 f2_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper control and the mux's recirculation

* third synchroniser flop, tspc, set by por only
xm_f3_p1 f3_a f2_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; series pair, charges f3_n1 within clk low
xm_f3_p2 f3_n1 ck f3_a vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; series pair, charges f3_n1 within clk low
xm_f3_n1 f3_n1 f2_qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; empties f3_n1 and the 8 um evaluate gate within clk low at slow
xm_f3_p4 f3_n2 ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; precharge
xm_f3_n2 f3_n2 f3_n1 f3_c vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; evaluate stack, empties f3_n2 before the output stack can pull sync3 down
xm_f3_n3 f3_c ck vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; evaluate stack, empties f3_n2 before the output stack can pull sync3 down
xm_f3_set sync3 porb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; por set
xm_f3_p5 sync3 f3_n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; raises sync3 into the latch's wide input before clk falls at slow
xm_f3_n5 sync3 f3_n2 f3_d vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; output stack, pulls sync3 and the latch's 20 um input past 10% within one ck high at slow
xm_f3_n6 f3_d ck vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; output stack, sized with the one above
xm_f3_keep sync3 f3_hold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds the off state with clk stopped and restores the dip at each clk rise; at 1 um and 0.13 um the output stack took three clk highs to pull sync3 past it at ss and -40 C
xm_f3_hold_p f3_hold sync3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper control only
xm_f3_hold_n f3_hold sync3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper control only

* latch transparent while clk is low
* a clocked inverter drives the nand input directly, one stage from clk, because
* a pass gate and a further inverter do not settle within half a period at slow
xm_lp_in_p1 lp_a sync3 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.06p ad=4.06p ps=28.58u pd=28.58u ; stacked pull-up, raises en_p within clk low at slow
xm_lp_in_p2 en_p ck lp_a vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.06p ad=4.06p ps=28.58u pd=28.58u ; stacked pull-up
xm_lp_in_n2 en_p ckb lp_b vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-down, settles a late flop
xm_lp_in_n1 lp_b sync3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-down, settles a late flop
xm_lp_fb_p lp_fb en_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper sense
xm_lp_fb_n lp_fb en_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper sense
xm_lp_keep_p1 lp_c lp_fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; clocked keeper, holds en_p against the nand's clk coupling
xm_lp_keep_p2 en_p ckb lp_c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; clocked keeper
xm_lp_keep_n2 en_p ck lp_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; clocked keeper
xm_lp_keep_n1 lp_d lp_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; clocked keeper, holds en_p against the nand's clk coupling
xm_lp_clear en_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; por clear, outruns the keeper

* latch transparent while clk is high
xm_ln_inv_p en_pb en_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; settles while clk is low, fan-out 2
xm_ln_inv_n en_pb en_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; settles while clk is low, fan-out 2
xm_ln_in_p1 ln_a en_pb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-up, nand input at fan-out 1
xm_ln_in_p2 en_n ckb ln_a vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-up
xm_ln_in_n2 en_n ck ln_b vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; stacked pull-down
xm_ln_in_n1 ln_b en_pb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; stacked pull-down
xm_ln_fb_p ln_fb en_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper sense
xm_ln_fb_n ln_fb en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper sense
xm_ln_keep_p1 ln_c ln_fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; clocked keeper, holds en_n against the nand's clkb coupling
xm_ln_keep_p2 en_n ck ln_c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; clocked keeper
xm_ln_keep_n2 en_n ckb ln_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; clocked keeper
xm_ln_keep_n1 ln_d ln_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; clocked keeper, holds en_n against the nand's clkb coupling
xm_ln_clear en_n por vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; por clear, outruns the keeper

* gate and driver, clk_p
xm_gp_pa gp_1 ck vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.03p ad=2.03p ps=14.58u pd=14.58u ; nand, sets the duty at slow
xm_gp_pb gp_1 en_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; holds gp_1 while disabled
xm_gp_na gp_1 ck gp_m vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; nand stack, clock nearest the output
xm_gp_nb gp_m en_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; nand stack
xm_gp_1p gp_2 gp_1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; fan-out 2, p/n set for even duty
xm_gp_1n gp_2 gp_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; fan-out 2, p/n set for even duty
xm_gp_2p gp_3 gp_2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; fan-out 2
xm_gp_2n gp_3 gp_2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; fan-out 2
xm_gp_3p gp_4 gp_3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u ; fan-out 2
xm_gp_3n gp_4 gp_3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; fan-out 2
xm_gp_4p gp_5 gp_4 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15 as=17.4p ad=17.4p ps=120.58u pd=120.58u ; fan-out 2
xm_gp_4n gp_5 gp_4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u ; fan-out 2
xm_gp_5p clk_p gp_5 vdd vdd sg13_lv_pmos w=112u l=0.13u ng=28 as=32.48p ad=32.48p ps=224.58u pd=224.58u ; 200 ff at fan-out 2, full swing at slow
xm_gp_5n clk_p gp_5 vss vss sg13_lv_nmos w=60u l=0.13u ng=15 as=17.4p ad=17.4p ps=120.58u pd=120.58u ; 200 ff at fan-out 2, full swing at slow
c_p_wire clk_p vss 15f

* gate and driver, clk_n
xm_gn_pa gn_1 ckb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.03p ad=2.03p ps=14.58u pd=14.58u ; nand, sets the duty at slow
xm_gn_pb gn_1 en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; holds gn_1 while disabled
xm_gn_na gn_1 ckb gn_m vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; nand stack, clock nearest the output
xm_gn_nb gn_m en_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; nand stack
xm_gn_1p gn_2 gn_1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; fan-out 2, p/n set for even duty
xm_gn_1n gn_2 gn_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; fan-out 2, p/n set for even duty
xm_gn_2p gn_3 gn_2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; fan-out 2
xm_gn_2n gn_3 gn_2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; fan-out 2
xm_gn_3p gn_4 gn_3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u ; fan-out 2
xm_gn_3n gn_4 gn_3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; fan-out 2
xm_gn_4p gn_5 gn_4 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15 as=17.4p ad=17.4p ps=120.58u pd=120.58u ; fan-out 2
xm_gn_4n gn_5 gn_4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u ; fan-out 2
xm_gn_5p clk_n gn_5 vdd vdd sg13_lv_pmos w=112u l=0.13u ng=28 as=32.48p ad=32.48p ps=224.58u pd=224.58u ; 200 ff at fan-out 2, full swing at slow
xm_gn_5n clk_n gn_5 vss vss sg13_lv_nmos w=60u l=0.13u ng=15 as=17.4p ad=17.4p ps=120.58u pd=120.58u ; 200 ff at fan-out 2, full swing at slow
c_n_wire clk_n vss 15f

.ends out_gate
