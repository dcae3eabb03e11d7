`timescale 1ns / 1fs
`default_nettype none

module caltide_tb;

  localparam string DRIVER = "caltide_tb";
  localparam real TOLERANCE = 1e-5;

`include "caltide_drive.svh"

  bit         supply_is_up = 1'b0;
  int         errors = 0;
  int         checks = 0;

  // no unknown CLK while the supply is up and the code is known
  always @(clk)
    if (supply_is_up && !$isunknown(code) && $isunknown(clk)) begin
      $display("caltide_tb: CLK is %b at %0.3f ns with the supply up", clk, $realtime);
      errors++;
    end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      $display("caltide_tb: FAIL %s", what);
      errors++;
    end
  endtask

  task automatic check_period(input int value, input real temperature, input real supply, input real expected);
    real period;
    mean_period(value, temperature, supply, period);
    check($abs(period / expected - 1.0) <= TOLERANCE,
          $sformatf("period %.6f ns at code %0d, %g C, VDDH %g V, where %.6f ns is expected", period, value,
                    temperature, supply, expected));
    $display("caltide_tb: code %0d, %g C, VDDH %g V: %.6f ns (expected %.6f ns)", value, temperature, supply, period,
             expected);
  endtask

  initial begin
    string file, line;
    int    fd, count, value, edges;
    real   temperature, supply, expected;

    if (!$value$plusargs("expected=%s", file)) $fatal(1, "caltide_tb: give +expected=FILE");

    // power-up: CLK low until VDD12 reaches supply_up (1.14 V at VDDH 1.425 V in the case file)
    edges = 0;
    fork : ramp
      forever @(posedge clk) edges++;
      begin
        #100;
        check(clk === 1'b0, "CLK is not low with VDDH at 0 V");
        for (int step = 1; step <= 14; step++) begin
          vddh = 0.1 * step;
          #50;
        end
        check(edges == 0, $sformatf("%0d rising edges of CLK below VDDH 1.4 V", edges));
        check(clk === 1'b0, "CLK is not low below VDDH 1.4 V");
        vddh = 3.3;
        supply_is_up = 1'b1;
        #1000;
        check(edges >= 10, $sformatf("only %0d rising edges of CLK in 1 us after the supply came up", edges));
      end
    join_any
    disable ramp;

    // CLK periods against the case file's own closed forms
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "caltide_tb: cannot open %s", file);
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%d %f %f %f", value, temperature, supply, expected);
      if (count <= 0) continue;
      if (count != 4) $fatal(1, "caltide_tb: %s: bad line: %s", file, line);
      check_period(value, temperature, supply, expected);
    end
    $fclose(fd);
    check(checks >= 8, $sformatf("only %0d checks ran", checks));

    // an unknown code gives an unknown CLK
    code = 7'bx;
    #50;
    check(clk === 1'bx, "CLK is known with an unknown trim code");
    code = 7'd64;
    vddh = 3.3;
    celsius = 27.0;
    repeat (2) rising_edge();
    check(clk === 1'b1, "CLK does not recover from an unknown trim code");

    // supply down again
    supply_is_up = 1'b0;
    vddh = 1.0;
    #200;
    check(clk === 1'b0, "CLK is not low after VDDH falls to 1.0 V");

    if (errors != 0) $fatal(1, "caltide_tb: %0d of %0d checks failed", errors, checks);
    $display("caltide_tb: PASS, %0d checks", checks);
    $finish;
  end

endmodule

`default_nettype wire
