* SAR controller under d_cosim

* Set the bridge levels
.model controller_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model controller_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model controller_model d_cosim simulation="COSIM_LIBRARY"

* Bridge the inputs
acontroller_inputs [CLK RST_N COMP] [digital_clk digital_rst_n digital_comp] controller_input

* Run the controller
* List the outputs in the port order of the generated header (status, drvp, drvn),
* each word from its top bit down. The cosim build checks this order.
acontroller [digital_clk digital_rst_n digital_comp]
+ [digital_sample digital_valid digital_swap digital_code9 digital_code8 digital_code7 digital_code6
+ digital_code5 digital_code4 digital_code3 digital_code2 digital_code1 digital_code0 digital_drvp31
+ digital_drvp30 digital_drvp29 digital_drvp28 digital_drvp27 digital_drvp26 digital_drvp25 digital_drvp24
+ digital_drvp23 digital_drvp22 digital_drvp21 digital_drvp20 digital_drvp19 digital_drvp18 digital_drvp17
+ digital_drvp16 digital_drvp15 digital_drvp14 digital_drvp13 digital_drvp12 digital_drvp11 digital_drvp10
+ digital_drvp9 digital_drvp8 digital_drvp7 digital_drvp6 digital_drvp5 digital_drvp4 digital_drvp3
+ digital_drvp2 digital_drvp1 digital_drvp0 digital_drvn31 digital_drvn30 digital_drvn29 digital_drvn28
+ digital_drvn27 digital_drvn26 digital_drvn25 digital_drvn24 digital_drvn23 digital_drvn22 digital_drvn21
+ digital_drvn20 digital_drvn19 digital_drvn18 digital_drvn17 digital_drvn16 digital_drvn15 digital_drvn14
+ digital_drvn13 digital_drvn12 digital_drvn11 digital_drvn10 digital_drvn9 digital_drvn8 digital_drvn7
+ digital_drvn6 digital_drvn5 digital_drvn4 digital_drvn3 digital_drvn2 digital_drvn1 digital_drvn0]
+ controller_model

* Bridge the status outputs
acontroller_status [digital_sample digital_valid digital_swap
+ digital_code9 digital_code8 digital_code7 digital_code6 digital_code5
+ digital_code4 digital_code3 digital_code2 digital_code1 digital_code0]
+ [SAMPLE VALID SWAP
+ CODE9 CODE8 CODE7 CODE6 CODE5
+ CODE4 CODE3 CODE2 CODE1 CODE0] controller_output

* Bridge the P drivers
acontroller_drvp [digital_drvp0 digital_drvp1 digital_drvp2 digital_drvp3 digital_drvp4 digital_drvp5 digital_drvp6 digital_drvp7
+ digital_drvp8 digital_drvp9 digital_drvp10 digital_drvp11 digital_drvp12 digital_drvp13 digital_drvp14 digital_drvp15
+ digital_drvp16 digital_drvp17 digital_drvp18 digital_drvp19 digital_drvp20 digital_drvp21 digital_drvp22 digital_drvp23
+ digital_drvp24 digital_drvp25 digital_drvp26 digital_drvp27 digital_drvp28 digital_drvp29 digital_drvp30 digital_drvp31]
+ [DRVP0 DRVP1 DRVP2 DRVP3 DRVP4 DRVP5 DRVP6 DRVP7 DRVP8 DRVP9 DRVP10 DRVP11 DRVP12 DRVP13 DRVP14 DRVP15
+ DRVP16 DRVP17 DRVP18 DRVP19 DRVP20 DRVP21 DRVP22 DRVP23 DRVP24 DRVP25 DRVP26 DRVP27 DRVP28 DRVP29 DRVP30 DRVP31] controller_output

* Bridge the N drivers
acontroller_drvn [digital_drvn0 digital_drvn1 digital_drvn2 digital_drvn3 digital_drvn4 digital_drvn5 digital_drvn6 digital_drvn7
+ digital_drvn8 digital_drvn9 digital_drvn10 digital_drvn11 digital_drvn12 digital_drvn13 digital_drvn14 digital_drvn15
+ digital_drvn16 digital_drvn17 digital_drvn18 digital_drvn19 digital_drvn20 digital_drvn21 digital_drvn22 digital_drvn23
+ digital_drvn24 digital_drvn25 digital_drvn26 digital_drvn27 digital_drvn28 digital_drvn29 digital_drvn30 digital_drvn31]
+ [DRVN0 DRVN1 DRVN2 DRVN3 DRVN4 DRVN5 DRVN6 DRVN7 DRVN8 DRVN9 DRVN10 DRVN11 DRVN12 DRVN13 DRVN14 DRVN15
+ DRVN16 DRVN17 DRVN18 DRVN19 DRVN20 DRVN21 DRVN22 DRVN23 DRVN24 DRVN25 DRVN26 DRVN27 DRVN28 DRVN29 DRVN30 DRVN31] controller_output
