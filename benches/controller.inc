* SAR controller under d_cosim

* Set the bridge levels
* The input bridge and the controller take 1 ps each, the least they allow, so that the
* clock-to-output delay of each port lies in its buffer below. The output bridges ramp over
* the port's own edge, and the buffers' delays put its middle where the flow's timing does.
* hagstone/controller.py fills in the delays of one corner from benches/controller_delays.toml.
* The input bridge sees CLK cross vdd/2 only at a time point, so a long step on the clock edge
* delays every output by up to that step.
.model controller_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model controller_model d_cosim simulation="COSIM_LIBRARY" delay=1p

* Delay each group of outputs and ramp it over its own edge
.model controller_sample_delay d_buffer rise_delay=SAMPLE_RISE_DELAY fall_delay=SAMPLE_FALL_DELAY
.model controller_sample_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=SAMPLE_RISE_TIME t_fall=SAMPLE_FALL_TIME
.model controller_compare_delay d_buffer rise_delay=COMPARE_RISE_DELAY fall_delay=COMPARE_FALL_DELAY
.model controller_compare_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=COMPARE_RISE_TIME t_fall=COMPARE_FALL_TIME
.model controller_drive_delay d_buffer rise_delay=DRIVE_RISE_DELAY fall_delay=DRIVE_FALL_DELAY
.model controller_drive_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=DRIVE_RISE_TIME t_fall=DRIVE_FALL_TIME
.model controller_status_delay d_buffer rise_delay=STATUS_RISE_DELAY fall_delay=STATUS_FALL_DELAY
.model controller_status_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=STATUS_RISE_TIME t_fall=STATUS_FALL_TIME

* Hold CAL low unless the bench raises it
* hagstone/controller.py puts the bench's own source value in place of CAL_LEVEL, 0 by default.
VCALIBRATE CAL 0 CAL_LEVEL

* Bridge the inputs
acontroller_inputs [CLK RST_N COMP CAL] [digital_clk digital_rst_n digital_comp digital_cal] controller_input

* Run the controller
* List the outputs in the port order of the generated header (status, calibration, drvp, drvn),
* each word from its top bit down. The cosim build checks this order.
acontroller [digital_clk digital_rst_n digital_comp digital_cal]
+ [digital_sample digital_compare digital_valid digital_swap digital_code11 digital_code10
+ digital_code9 digital_code8 digital_code7 digital_code6 digital_code5 digital_code4
+ digital_code3 digital_code2 digital_code1 digital_code0 digital_cal_done digital_cal_range
+ digital_trim6 digital_trim5 digital_trim4 digital_trim3 digital_trim2 digital_trim1
+ digital_trim0 digital_drvp31 digital_drvp30 digital_drvp29 digital_drvp28 digital_drvp27
+ digital_drvp26 digital_drvp25 digital_drvp24 digital_drvp23 digital_drvp22 digital_drvp21
+ digital_drvp20 digital_drvp19 digital_drvp18 digital_drvp17 digital_drvp16 digital_drvp15
+ digital_drvp14 digital_drvp13 digital_drvp12 digital_drvp11 digital_drvp10 digital_drvp9
+ digital_drvp8 digital_drvp7 digital_drvp6 digital_drvp5 digital_drvp4 digital_drvp3
+ digital_drvp2 digital_drvp1 digital_drvp0 digital_drvn31 digital_drvn30 digital_drvn29
+ digital_drvn28 digital_drvn27 digital_drvn26 digital_drvn25 digital_drvn24 digital_drvn23
+ digital_drvn22 digital_drvn21 digital_drvn20 digital_drvn19 digital_drvn18 digital_drvn17
+ digital_drvn16 digital_drvn15 digital_drvn14 digital_drvn13 digital_drvn12 digital_drvn11
+ digital_drvn10 digital_drvn9 digital_drvn8 digital_drvn7 digital_drvn6 digital_drvn5
+ digital_drvn4 digital_drvn3 digital_drvn2 digital_drvn1 digital_drvn0]
+ controller_model

* Delay and bridge SAMPLE
acontroller_delay_sample digital_sample timed_sample controller_sample_delay
acontroller_sample [timed_sample]
+ [SAMPLE] controller_sample_output

* Delay and bridge COMPARE
acontroller_delay_compare digital_compare timed_compare controller_compare_delay
acontroller_compare [timed_compare]
+ [COMPARE] controller_compare_output

* Delay and bridge the drivers
acontroller_delay_drvp0 digital_drvp0 timed_drvp0 controller_drive_delay
acontroller_delay_drvp1 digital_drvp1 timed_drvp1 controller_drive_delay
acontroller_delay_drvp2 digital_drvp2 timed_drvp2 controller_drive_delay
acontroller_delay_drvp3 digital_drvp3 timed_drvp3 controller_drive_delay
acontroller_delay_drvp4 digital_drvp4 timed_drvp4 controller_drive_delay
acontroller_delay_drvp5 digital_drvp5 timed_drvp5 controller_drive_delay
acontroller_delay_drvp6 digital_drvp6 timed_drvp6 controller_drive_delay
acontroller_delay_drvp7 digital_drvp7 timed_drvp7 controller_drive_delay
acontroller_delay_drvp8 digital_drvp8 timed_drvp8 controller_drive_delay
acontroller_delay_drvp9 digital_drvp9 timed_drvp9 controller_drive_delay
acontroller_delay_drvp10 digital_drvp10 timed_drvp10 controller_drive_delay
acontroller_delay_drvp11 digital_drvp11 timed_drvp11 controller_drive_delay
acontroller_delay_drvp12 digital_drvp12 timed_drvp12 controller_drive_delay
acontroller_delay_drvp13 digital_drvp13 timed_drvp13 controller_drive_delay
acontroller_delay_drvp14 digital_drvp14 timed_drvp14 controller_drive_delay
acontroller_delay_drvp15 digital_drvp15 timed_drvp15 controller_drive_delay
acontroller_delay_drvp16 digital_drvp16 timed_drvp16 controller_drive_delay
acontroller_delay_drvp17 digital_drvp17 timed_drvp17 controller_drive_delay
acontroller_delay_drvp18 digital_drvp18 timed_drvp18 controller_drive_delay
acontroller_delay_drvp19 digital_drvp19 timed_drvp19 controller_drive_delay
acontroller_delay_drvp20 digital_drvp20 timed_drvp20 controller_drive_delay
acontroller_delay_drvp21 digital_drvp21 timed_drvp21 controller_drive_delay
acontroller_delay_drvp22 digital_drvp22 timed_drvp22 controller_drive_delay
acontroller_delay_drvp23 digital_drvp23 timed_drvp23 controller_drive_delay
acontroller_delay_drvp24 digital_drvp24 timed_drvp24 controller_drive_delay
acontroller_delay_drvp25 digital_drvp25 timed_drvp25 controller_drive_delay
acontroller_delay_drvp26 digital_drvp26 timed_drvp26 controller_drive_delay
acontroller_delay_drvp27 digital_drvp27 timed_drvp27 controller_drive_delay
acontroller_delay_drvp28 digital_drvp28 timed_drvp28 controller_drive_delay
acontroller_delay_drvp29 digital_drvp29 timed_drvp29 controller_drive_delay
acontroller_delay_drvp30 digital_drvp30 timed_drvp30 controller_drive_delay
acontroller_delay_drvp31 digital_drvp31 timed_drvp31 controller_drive_delay
acontroller_delay_drvn0 digital_drvn0 timed_drvn0 controller_drive_delay
acontroller_delay_drvn1 digital_drvn1 timed_drvn1 controller_drive_delay
acontroller_delay_drvn2 digital_drvn2 timed_drvn2 controller_drive_delay
acontroller_delay_drvn3 digital_drvn3 timed_drvn3 controller_drive_delay
acontroller_delay_drvn4 digital_drvn4 timed_drvn4 controller_drive_delay
acontroller_delay_drvn5 digital_drvn5 timed_drvn5 controller_drive_delay
acontroller_delay_drvn6 digital_drvn6 timed_drvn6 controller_drive_delay
acontroller_delay_drvn7 digital_drvn7 timed_drvn7 controller_drive_delay
acontroller_delay_drvn8 digital_drvn8 timed_drvn8 controller_drive_delay
acontroller_delay_drvn9 digital_drvn9 timed_drvn9 controller_drive_delay
acontroller_delay_drvn10 digital_drvn10 timed_drvn10 controller_drive_delay
acontroller_delay_drvn11 digital_drvn11 timed_drvn11 controller_drive_delay
acontroller_delay_drvn12 digital_drvn12 timed_drvn12 controller_drive_delay
acontroller_delay_drvn13 digital_drvn13 timed_drvn13 controller_drive_delay
acontroller_delay_drvn14 digital_drvn14 timed_drvn14 controller_drive_delay
acontroller_delay_drvn15 digital_drvn15 timed_drvn15 controller_drive_delay
acontroller_delay_drvn16 digital_drvn16 timed_drvn16 controller_drive_delay
acontroller_delay_drvn17 digital_drvn17 timed_drvn17 controller_drive_delay
acontroller_delay_drvn18 digital_drvn18 timed_drvn18 controller_drive_delay
acontroller_delay_drvn19 digital_drvn19 timed_drvn19 controller_drive_delay
acontroller_delay_drvn20 digital_drvn20 timed_drvn20 controller_drive_delay
acontroller_delay_drvn21 digital_drvn21 timed_drvn21 controller_drive_delay
acontroller_delay_drvn22 digital_drvn22 timed_drvn22 controller_drive_delay
acontroller_delay_drvn23 digital_drvn23 timed_drvn23 controller_drive_delay
acontroller_delay_drvn24 digital_drvn24 timed_drvn24 controller_drive_delay
acontroller_delay_drvn25 digital_drvn25 timed_drvn25 controller_drive_delay
acontroller_delay_drvn26 digital_drvn26 timed_drvn26 controller_drive_delay
acontroller_delay_drvn27 digital_drvn27 timed_drvn27 controller_drive_delay
acontroller_delay_drvn28 digital_drvn28 timed_drvn28 controller_drive_delay
acontroller_delay_drvn29 digital_drvn29 timed_drvn29 controller_drive_delay
acontroller_delay_drvn30 digital_drvn30 timed_drvn30 controller_drive_delay
acontroller_delay_drvn31 digital_drvn31 timed_drvn31 controller_drive_delay
acontroller_drive [timed_drvp0 timed_drvp1 timed_drvp2 timed_drvp3 timed_drvp4 timed_drvp5
+ timed_drvp6 timed_drvp7 timed_drvp8 timed_drvp9 timed_drvp10 timed_drvp11 timed_drvp12
+ timed_drvp13 timed_drvp14 timed_drvp15 timed_drvp16 timed_drvp17 timed_drvp18 timed_drvp19
+ timed_drvp20 timed_drvp21 timed_drvp22 timed_drvp23 timed_drvp24 timed_drvp25 timed_drvp26
+ timed_drvp27 timed_drvp28 timed_drvp29 timed_drvp30 timed_drvp31 timed_drvn0 timed_drvn1
+ timed_drvn2 timed_drvn3 timed_drvn4 timed_drvn5 timed_drvn6 timed_drvn7 timed_drvn8 timed_drvn9
+ timed_drvn10 timed_drvn11 timed_drvn12 timed_drvn13 timed_drvn14 timed_drvn15 timed_drvn16
+ timed_drvn17 timed_drvn18 timed_drvn19 timed_drvn20 timed_drvn21 timed_drvn22 timed_drvn23
+ timed_drvn24 timed_drvn25 timed_drvn26 timed_drvn27 timed_drvn28 timed_drvn29 timed_drvn30
+ timed_drvn31]
+ [DRVP0 DRVP1 DRVP2 DRVP3 DRVP4 DRVP5 DRVP6 DRVP7 DRVP8 DRVP9 DRVP10 DRVP11 DRVP12 DRVP13 DRVP14
+ DRVP15 DRVP16 DRVP17 DRVP18 DRVP19 DRVP20 DRVP21 DRVP22 DRVP23 DRVP24 DRVP25 DRVP26 DRVP27 DRVP28
+ DRVP29 DRVP30 DRVP31 DRVN0 DRVN1 DRVN2 DRVN3 DRVN4 DRVN5 DRVN6 DRVN7 DRVN8 DRVN9 DRVN10 DRVN11
+ DRVN12 DRVN13 DRVN14 DRVN15 DRVN16 DRVN17 DRVN18 DRVN19 DRVN20 DRVN21 DRVN22 DRVN23 DRVN24 DRVN25
+ DRVN26 DRVN27 DRVN28 DRVN29 DRVN30 DRVN31] controller_drive_output

* Delay and bridge the status outputs
acontroller_delay_valid digital_valid timed_valid controller_status_delay
acontroller_delay_swap digital_swap timed_swap controller_status_delay
acontroller_delay_code11 digital_code11 timed_code11 controller_status_delay
acontroller_delay_code10 digital_code10 timed_code10 controller_status_delay
acontroller_delay_code9 digital_code9 timed_code9 controller_status_delay
acontroller_delay_code8 digital_code8 timed_code8 controller_status_delay
acontroller_delay_code7 digital_code7 timed_code7 controller_status_delay
acontroller_delay_code6 digital_code6 timed_code6 controller_status_delay
acontroller_delay_code5 digital_code5 timed_code5 controller_status_delay
acontroller_delay_code4 digital_code4 timed_code4 controller_status_delay
acontroller_delay_code3 digital_code3 timed_code3 controller_status_delay
acontroller_delay_code2 digital_code2 timed_code2 controller_status_delay
acontroller_delay_code1 digital_code1 timed_code1 controller_status_delay
acontroller_delay_code0 digital_code0 timed_code0 controller_status_delay
acontroller_status [timed_valid timed_swap timed_code11 timed_code10 timed_code9 timed_code8
+ timed_code7 timed_code6 timed_code5 timed_code4 timed_code3 timed_code2 timed_code1 timed_code0]
+ [VALID SWAP CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] controller_status_output

* Delay and bridge the calibration outputs
* TRIM and the flags change with the swap state, so they take the status group's delays.
acontroller_delay_cal_done digital_cal_done timed_cal_done controller_status_delay
acontroller_delay_cal_range digital_cal_range timed_cal_range controller_status_delay
acontroller_delay_trim6 digital_trim6 timed_trim6 controller_status_delay
acontroller_delay_trim5 digital_trim5 timed_trim5 controller_status_delay
acontroller_delay_trim4 digital_trim4 timed_trim4 controller_status_delay
acontroller_delay_trim3 digital_trim3 timed_trim3 controller_status_delay
acontroller_delay_trim2 digital_trim2 timed_trim2 controller_status_delay
acontroller_delay_trim1 digital_trim1 timed_trim1 controller_status_delay
acontroller_delay_trim0 digital_trim0 timed_trim0 controller_status_delay
acontroller_calibration [timed_cal_done timed_cal_range timed_trim6 timed_trim5 timed_trim4
+ timed_trim3 timed_trim2 timed_trim1 timed_trim0]
+ [CAL_DONE CAL_RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] controller_status_output
