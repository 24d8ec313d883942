* tileclock: the analog loop on transistors, with the logic's ports
* The logic drives every analog pin through an inverter, so the static controls enter here
* inverted (en_n, sync_n, a_n, b_n), while band and fine enter true and reach the DCO active low.

.subckt tileclock vdd vss ref_in clk_out ref_logic_n early_n en_n sync_n a1_n a0_n b3_n b2_n b1_n b0_n
+ band4 band3 band2 band1 band0
+ fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0
+ fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 pout_n

* reference and detector
xrefbuf vdd vss ref_in ref_pd ref_logic refbuf
xbbpd vdd vss ref_pd div divb early late bbpd

* oscillator, output and divider
xdco vdd vss en band_n4 band_n3 band_n2 band_n1 band_n0
+ fine_t_n14 fine_t_n13 fine_t_n12 fine_t_n11 fine_t_n10 fine_t_n9 fine_t_n8 fine_t_n7 fine_t_n6 fine_t_n5 fine_t_n4 fine_t_n3 fine_t_n2 fine_t_n1 fine_t_n0
+ fine_b_n5 fine_b_n4 fine_b_n3 fine_b_n2 fine_b_n1 fine_b_n0 ck0 ck1 ck2 dco
xoutbuf vdd vss ck0 clk_out outbuf
xdivider vdd vss ck1 a1 a0 b3 b2 b1 b0 sync div divb pout divider

* ck2 dummy: the prescaler's clock input
xck2_load vdd vss ck2 prescaler_input_copy

* to the logic
xref_logic_drv vdd vss ref_logic ref_logic_n code_driver
xearly_drv vdd vss early early_n code_driver
xlate_load vdd vss late late_n code_driver
xpout_drv vdd vss pout pout_n pout_driver

* code drivers
xband_drv4 vdd vss band4 band_n4 code_driver
xband_drv3 vdd vss band3 band_n3 code_driver
xband_drv2 vdd vss band2 band_n2 code_driver
xband_drv1 vdd vss band1 band_n1 code_driver
xband_drv0 vdd vss band0 band_n0 code_driver
xfine_t_drv14 vdd vss fine_t14 fine_t_n14 code_driver
xfine_t_drv13 vdd vss fine_t13 fine_t_n13 code_driver
xfine_t_drv12 vdd vss fine_t12 fine_t_n12 code_driver
xfine_t_drv11 vdd vss fine_t11 fine_t_n11 code_driver
xfine_t_drv10 vdd vss fine_t10 fine_t_n10 code_driver
xfine_t_drv9 vdd vss fine_t9 fine_t_n9 code_driver
xfine_t_drv8 vdd vss fine_t8 fine_t_n8 code_driver
xfine_t_drv7 vdd vss fine_t7 fine_t_n7 code_driver
xfine_t_drv6 vdd vss fine_t6 fine_t_n6 code_driver
xfine_t_drv5 vdd vss fine_t5 fine_t_n5 code_driver
xfine_t_drv4 vdd vss fine_t4 fine_t_n4 code_driver
xfine_t_drv3 vdd vss fine_t3 fine_t_n3 code_driver
xfine_t_drv2 vdd vss fine_t2 fine_t_n2 code_driver
xfine_t_drv1 vdd vss fine_t1 fine_t_n1 code_driver
xfine_t_drv0 vdd vss fine_t0 fine_t_n0 code_driver
xfine_b_drv5 vdd vss fine_b5 fine_b_n5 code_driver
xfine_b_drv4 vdd vss fine_b4 fine_b_n4 code_driver
xfine_b_drv3 vdd vss fine_b3 fine_b_n3 code_driver
xfine_b_drv2 vdd vss fine_b2 fine_b_n2 code_driver
xfine_b_drv1 vdd vss fine_b1 fine_b_n1 code_driver
xfine_b_drv0 vdd vss fine_b0 fine_b_n0 code_driver
xen_drv vdd vss en_n en code_driver
xsync_drv vdd vss sync_n sync code_driver
xa1_drv vdd vss a1_n a1 code_driver
xa0_drv vdd vss a0_n a0 code_driver
xb3_drv vdd vss b3_n b3 code_driver
xb2_drv vdd vss b2_n b2 code_driver
xb1_drv vdd vss b1_n b1 code_driver
xb0_drv vdd vss b0_n b0 code_driver

.ends tileclock
