// ZQ calibration on transistor tables
`timescale 1ps/1ps

module tb_zq_cal;

  localparam int CODES = 128;
  localparam int HALF_PERIOD = 1000;
  localparam int CYCLE_LIMIT = 4000;

  real vdd, resistor, trip_off, trip_on;
  real leg_pu [CODES];
  real leg_pd [CODES];

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic comp_pu = 1'b0;
  logic comp_pd = 1'b0;
  logic comp_clk, swap, busy, done, fail;
  logic [6:0] zq_pu_code, zq_pd_code, pu_code, pd_code;
  int strobes = 0;
  int cycles;

  zq_cal dut (
    .clk, .rst_n, .start, .comp_pu, .comp_pd, .comp_clk, .swap,
    .zq_pu_code, .zq_pd_code, .pu_code, .pd_code, .busy, .done, .fail
  );

  always #HALF_PERIOD clk = ~clk;

  // Read one keyed line of the table file
  task automatic read_values(input int file, input string key, output real values [], input int count);
    string found;
    real value;
    if ($fscanf(file, "%s", found) != 1 || found != key) $fatal(1, "table file: expected %s, found '%s'", key, found);
    values = new[count];
    for (int index = 0; index < count; index++) begin
      if ($fscanf(file, "%f", value) != 1) $fatal(1, "table file: %s has fewer than %0d values", key, count);
      values[index] = value;
    end
  endtask

  task automatic read_tables;
    string path;
    int file;
    real values [];
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "no +tables=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    read_values(file, "vdd", values, 1);
    vdd = values[0];
    read_values(file, "zq_resistor", values, 1);
    resistor = values[0];
    read_values(file, "trip_off", values, 1);
    trip_off = values[0];
    read_values(file, "trip_on", values, 1);
    trip_on = values[0];
    read_values(file, "leg_pu", values, CODES);
    foreach (leg_pu[code]) leg_pu[code] = values[code];
    read_values(file, "leg_pd", values, CODES);
    foreach (leg_pd[code]) leg_pd[code] = values[code];
    $fclose(file);
    $display("tables from %s: vdd %.4f V, resistor %.2f ohm, trips %.5f and %.5f V", path, vdd, resistor, trip_off, trip_on);
  endtask

  // Answer each strobe from the tables, held until the next strobe as the output latch holds it
  always @(posedge comp_clk) begin
    real trip, pin, middle;
    trip = swap ? trip_on : trip_off;
    pin = vdd * resistor / (resistor + leg_pu[zq_pu_code]);
    middle = vdd * leg_pd[zq_pd_code] / (leg_pu[zq_pu_code] + leg_pd[zq_pd_code]);
    comp_pu <= pin > trip;
    comp_pd <= middle > trip;
    strobes++;
  end

  // Report each search's code as its last bit is taken (state 3 is SAMPLE)
  always @(negedge clk)
    if (dut.state == 2'd3 && dut.last_bit)
      $display("search %0s %0s = %0d", dut.pd_side ? "pd" : "pu", swap ? "on" : "off", dut.result);

  initial begin
    read_tables();

    // Reset, then start
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if ((^{comp_clk, swap, zq_pu_code, zq_pd_code, pu_code, pd_code, busy, done, fail}) === 1'bx)
      $fatal(1, "an output is unknown after reset");
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // Wait for done
    for (cycles = 1; cycles <= CYCLE_LIMIT && !done; cycles++) @(negedge clk);
    if (!done) $fatal(1, "zq_cal did not finish in %0d cycles", CYCLE_LIMIT);
    if ((^{pu_code, pd_code, fail}) === 1'bx) $fatal(1, "a result is unknown");

    $display("cycles = %0d", cycles);
    $display("strobes = %0d", strobes);
    $display("fail = %0d", fail);
    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $finish;
  end

endmodule
