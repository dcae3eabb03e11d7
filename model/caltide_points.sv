`timescale 1ns / 1fs
`default_nettype none

module caltide_points;

  localparam string DRIVER = "caltide_points";

`include "caltide_drive.svh"

  // each line of the points file: code, temperature in C, VDDH in V
  initial begin
    string file, line;
    int    fd, count, value;
    real   temperature, supply, period;

    if (!$value$plusargs("points=%s", file)) $fatal(1, "caltide_points: give +points=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "caltide_points: cannot open %s", file);

    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%d %f %f", value, temperature, supply);
      if (count <= 0) continue;
      if (count != 3 || value < 0 || value > 127) $fatal(1, "caltide_points: %s: bad line: %s", file, line);
      mean_period(value, temperature, supply, period);
      $display("point %0d %g %g %.10e %.10e %.10e %.10e", value, temperature, supply, 1e9 / period,
               dut.tail_current, dut.swing, vdd12);
    end
    $fclose(fd);
    $finish;
  end

endmodule

`default_nettype wire
