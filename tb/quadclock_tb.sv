// Testbench top: reference clock, fb pulses and packed ports for the plant
`timescale 1ps / 1ps
module quadclock_tb;

  localparam int HALF_PERIOD = 1600;
  localparam int FB_WIDTH = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bus_valid = 1'b0;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata;
  logic [15:0] plant_in = '0;

  // fb edges: six slots, used alternately three at a time, each armed by a
  // toggle of its fire bit with a wait in picoseconds
  logic [5:0]  fb_fire = '0;
  logic [5:0]  fb_pulse = '0;
  integer      fb_wait0 = 0, fb_wait1 = 0, fb_wait2 = 0, fb_wait3 = 0, fb_wait4 = 0, fb_wait5 = 0;
  wire         fb = |fb_pulse;

  always #HALF_PERIOD clk = ~clk;

  always @(fb_fire[0]) begin #(fb_wait0) fb_pulse[0] = 1'b1; #(FB_WIDTH) fb_pulse[0] = 1'b0; end
  always @(fb_fire[1]) begin #(fb_wait1) fb_pulse[1] = 1'b1; #(FB_WIDTH) fb_pulse[1] = 1'b0; end
  always @(fb_fire[2]) begin #(fb_wait2) fb_pulse[2] = 1'b1; #(FB_WIDTH) fb_pulse[2] = 1'b0; end
  always @(fb_fire[3]) begin #(fb_wait3) fb_pulse[3] = 1'b1; #(FB_WIDTH) fb_pulse[3] = 1'b0; end
  always @(fb_fire[4]) begin #(fb_wait4) fb_pulse[4] = 1'b1; #(FB_WIDTH) fb_pulse[4] = 1'b0; end
  always @(fb_fire[5]) begin #(fb_wait5) fb_pulse[5] = 1'b1; #(FB_WIDTH) fb_pulse[5] = 1'b0; end

  logic        en_bias, en_ring, en_cp, en_pfd, en_out, en_det, en_duty;
  logic [4:0]  band;
  logic [4:0]  icode;
  logic        gear;
  logic [1:0]  preset;
  logic        en_centre, centre_hold, centre_preset;
  logic        rstb, preload;
  logic [1:0]  div_p;
  logic        div_s;
  logic        count_gate, count_clear;
  logic [5:0]  trim0, trim90, trim180, trim270;
  logic [1:0]  sel;
  logic        swap, mon_strobe, phase_valid, fail;
  logic [1:0]  duty_sel;
  logic        duty_swap, ready;
  logic [5:0]  duty0, duty90, duty180, duty270;

  quadclock_logic dut (
      .clk(clk),
      .rst_n(rst_n),
      .bus_valid(bus_valid),
      .bus_write(bus_write),
      .bus_addr(bus_addr),
      .bus_wdata(bus_wdata),
      .bus_rdata(bus_rdata),
      .fb(fb),
      .count(plant_in[9:0]),
      .wide(plant_in[10]),
      .decision(plant_in[11]),
      .vc_high(plant_in[12]),
      .vc_low(plant_in[13]),
      .duty_decision0(plant_in[14]),
      .duty_decision90(plant_in[15]),
      .en_bias(en_bias),
      .en_ring(en_ring),
      .en_cp(en_cp),
      .en_pfd(en_pfd),
      .en_out(en_out),
      .en_det(en_det),
      .en_duty(en_duty),
      .band(band),
      .icode(icode),
      .gear(gear),
      .preset(preset),
      .en_centre(en_centre),
      .centre_hold(centre_hold),
      .centre_preset(centre_preset),
      .rstb(rstb),
      .preload(preload),
      .div_p(div_p),
      .div_s(div_s),
      .count_gate(count_gate),
      .count_clear(count_clear),
      .trim0(trim0),
      .trim90(trim90),
      .trim180(trim180),
      .trim270(trim270),
      .sel(sel),
      .swap(swap),
      .duty_sel(duty_sel),
      .duty_swap(duty_swap),
      .duty0(duty0),
      .duty90(duty90),
      .duty180(duty180),
      .duty270(duty270),
      .mon_strobe(mon_strobe),
      .phase_valid(phase_valid),
      .ready(ready),
      .fail(fail)
  );

  // The monitor decides on each rise of its strobe, which a level read once a
  // cycle cannot tell from a strobe held high, so the plant reads this count.
  logic [7:0]  strobe_rises = '0;
  always @(posedge mon_strobe) strobe_rises = strobe_rises + 8'd1;

  // Every output in one word, least significant field first as in tb/plant.py
  wire [87:0] snapshot = {gear, ready, duty270, duty180, duty90, duty0, duty_swap, duty_sel, en_duty, fail, phase_valid,
                          mon_strobe, swap, sel, trim270, trim180, trim90, trim0, count_clear, count_gate, div_s,
                          div_p, preload, rstb, centre_preset, centre_hold, en_centre, preset, icode, band, en_det,
                          en_out, en_pfd, en_cp, en_ring, en_bias};

endmodule
