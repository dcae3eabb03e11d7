`timescale 1ns / 1fs
`default_nettype none

module caltide_points;

  localparam int SETTLE_PERIODS = 3;
  localparam int PERIODS = 8;
  localparam real TIMEOUT_NS = 10000.0;

  real        vddh = 0.0;
  real        celsius = 27.0;
  logic [6:0] code = 7'd64;
  logic       clk;
  real        vdd12;

  caltide dut (.VDDH(vddh), .temperature(celsius), .trim(code), .CLK(clk), .VDD12(vdd12));

  task automatic rising_edge();
    fork : watch
      @(posedge clk);
      begin
        #(TIMEOUT_NS);
        $fatal(1, "caltide_points: no rising edge of CLK within %0.0f ns at code %0d, %g C, VDDH %g V",
               TIMEOUT_NS, code, celsius, vddh);
      end
    join_any
    disable watch;
  endtask

  // each line of the points file: code, temperature in C, VDDH in V
  initial begin
    string file, line;
    int    fd, count, value;
    real   temperature, supply, first, last;

    if (!$value$plusargs("points=%s", file)) $fatal(1, "caltide_points: give +points=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "caltide_points: cannot open %s", file);

    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%d %f %f", value, temperature, supply);
      if (count <= 0) continue;
      if (count != 3 || value < 0 || value > 127) $fatal(1, "caltide_points: %s: bad line: %s", file, line);
      code = value;
      celsius = temperature;
      vddh = supply;

      repeat (SETTLE_PERIODS) rising_edge();
      first = $realtime;
      repeat (PERIODS) rising_edge();
      last = $realtime;
      $display("point %0d %g %g %.10e %.10e %.10e %.10e", value, temperature, supply, PERIODS * 1e9 / (last - first),
               dut.tail_current, dut.swing, vdd12);
    end
    $fclose(fd);
    $finish;
  end

endmodule

`default_nettype wire
