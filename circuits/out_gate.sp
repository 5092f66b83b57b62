* output clock gate
.subckt out_gate clk clkb gate_en rst_n por clk_p clk_n vdd vss

* input wires
c_clk_wire clk vss 10f
c_clkb_wire clkb vss 10f
c_enable_wire gate_en vss 5f
c_reset_wire rst_n vss 5f
c_por_wire por vss 5f

* clears
xm_porb_p porb por vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; drives three set and clear inputs
xm_porb_n porb por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives three set and clear inputs
xm_clear_pa clear1 rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand, one flop load
xm_clear_pb clear1 porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand, one flop load
xm_clear_na clear1 rst_n clear_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand stack
xm_clear_nb clear_mid porb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand stack

* first synchroniser flop, tspc, cleared by rst_n or por
xm_f1_p1 f1_a gate_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; series pair, 4 ghz
xm_f1_p2 f1_n1 clk f1_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; series pair, 4 ghz
xm_f1_n1 f1_n1 gate_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; held off while clk is high
xm_f1_p3 f1_b clear1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; stops precharge under clear
xm_f1_p4 f1_n2 clk f1_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; precharge
xm_f1_n2 f1_n2 f1_n1 f1_c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; evaluate stack
xm_f1_n3 f1_c clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; evaluate stack
xm_f1_n4 f1_n2 clear1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; clear
xm_f1_p5 f1_qb f1_n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; output stage
xm_f1_n5 f1_qb f1_n2 f1_d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; output stack
xm_f1_n6 f1_d clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; output stack
xm_f1_keep f1_qb sync1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, holds the cleared state with clk stopped
xm_f1_out_p sync1 f1_qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper control only
xm_f1_out_n sync1 f1_qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper control only

* second synchroniser flop, tspc, set by por only
* it samples the first flop's inverted node, so the later flops are high while the
* gate is off and the latch takes the last one without a further inversion
xm_f2_p1 f2_a f1_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; series pair, 4 ghz
xm_f2_p2 f2_n1 clk f2_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; series pair, 4 ghz
xm_f2_n1 f2_n1 f1_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; held off while clk is high
xm_f2_set_n1 f2_n1 por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; set, stops the evaluate
xm_f2_p4 f2_n2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; precharge
xm_f2_set_n2 f2_n2 porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; set, holds the output pull-up off
xm_f2_n2 f2_n2 f2_n1 f2_c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; evaluate stack
xm_f2_n3 f2_c clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; evaluate stack
xm_f2_p5 f2_qb f2_n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; output stage
xm_f2_n5 f2_qb f2_n2 f2_d vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; output stack
xm_f2_n6 f2_d clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; output stack
xm_f2_set_qb f2_qb por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; set
xm_f2_keep f2_qb sync2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, holds the off state with clk stopped
xm_f2_out_p sync2 f2_qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; next flop input
xm_f2_out_n sync2 f2_qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.2175p ad=0.2175p ps=2.08u pd=2.08u ; next flop input

* third synchroniser flop, set by por only
* a third stage gives the second a full period to resolve, which the slow
* corner needs at 4 ghz before the latch may take the enable
xm_f3_p1 f3_a sync2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; series pair, 4 ghz
xm_f3_p2 f3_n1 clk f3_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; series pair, 4 ghz
xm_f3_n1 f3_n1 sync2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; held off while clk is high
xm_f3_set_n1 f3_n1 por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; set, stops the evaluate
xm_f3_p4 f3_n2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; precharge
xm_f3_set_n2 f3_n2 porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; set, holds the output pull-up off
xm_f3_n2 f3_n2 f3_n1 f3_c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; evaluate stack, fast to the latch
xm_f3_n3 f3_c clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; evaluate stack, fast to the latch
xm_f3_p5 f3_qb f3_n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; output stage, fast to the latch
xm_f3_n5 f3_qb f3_n2 f3_d vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; output stack, fast to the latch
xm_f3_n6 f3_d clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; output stack, fast to the latch
xm_f3_set_qb f3_qb por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; set
xm_f3_keep f3_qb sync3 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, holds the off state with clk stopped
xm_f3_out_p sync3 f3_qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; drives the clocked inverter at fan-out 2
xm_f3_out_n sync3 f3_qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; drives the clocked inverter at fan-out 2

* latch transparent while clk is low
* a clocked inverter drives the nand input directly, one stage from clk, because
* a pass gate and a further inverter do not settle within half a period at slow
xm_lp_in_p1 lp_a sync3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; stacked pull-up, nand input at fan-out 1
xm_lp_in_p2 en_p clk lp_a vdd sg13_lv_pmos w=10u l=0.13u ng=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; stacked pull-up
xm_lp_in_n2 en_p clkb lp_b vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-down, settles a late flop
xm_lp_in_n1 lp_b sync3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-down, settles a late flop
xm_lp_fb_p lp_fb en_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper sense
xm_lp_fb_n lp_fb en_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper sense
xm_lp_keep_p1 lp_c lp_fb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long keeper, slower than a late flip
xm_lp_keep_p2 en_p clkb lp_c vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper
xm_lp_keep_n2 en_p clk lp_d vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; long keeper, slower than a late flip
xm_lp_keep_n1 lp_d lp_fb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper
xm_lp_clear en_p por vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; por clear, outruns the keeper

* latch transparent while clk is high
xm_ln_inv_p en_pb en_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; settles while clk is low, fan-out 2
xm_ln_inv_n en_pb en_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; settles while clk is low, fan-out 2
xm_ln_in_p1 ln_a en_pb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-up, nand input at fan-out 1
xm_ln_in_p2 en_n clkb ln_a vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; stacked pull-up
xm_ln_in_n2 en_n clk ln_b vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; stacked pull-down
xm_ln_in_n1 ln_b en_pb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; stacked pull-down
xm_ln_fb_p ln_fb en_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper sense
xm_ln_fb_n ln_fb en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper sense
xm_ln_keep_p1 ln_c ln_fb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long keeper, slower than a late flip
xm_ln_keep_p2 en_n clk ln_c vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeper
xm_ln_keep_n2 en_n clkb ln_d vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; long keeper, slower than a late flip
xm_ln_keep_n1 ln_d ln_fb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; keeper
xm_ln_clear en_n por vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; por clear, outruns the keeper

* gate and driver, clk_p
xm_gp_pa gp_1 clk vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.03p ad=2.03p ps=14.58u pd=14.58u ; nand, sets the duty at slow
xm_gp_pb gp_1 en_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; holds gp_1 while disabled
xm_gp_na gp_1 clk gp_m vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; nand stack, clock nearest the output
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
xm_gn_pa gn_1 clkb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.03p ad=2.03p ps=14.58u pd=14.58u ; nand, sets the duty at slow
xm_gn_pb gn_1 en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; holds gn_1 while disabled
xm_gn_na gn_1 clkb gn_m vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; nand stack, clock nearest the output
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
