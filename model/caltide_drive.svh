// Shared by the model's drivers (caltide_points, caltide_tb): the model under its inputs, and the mean CLK period
// at one code, temperature and VDDH. The including module defines DRIVER, the name that its messages carry.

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
        $fatal(1, "%s: no rising edge of CLK within %0.0f ns at code %0d, %g C, VDDH %g V",
               DRIVER, TIMEOUT_NS, code, celsius, vddh);
      end
    join_any
    disable watch;
  endtask

  // sets the inputs, lets SETTLE_PERIODS pass and returns the mean period of the next PERIODS, in ns
  task automatic mean_period(input int value, input real temperature, input real supply, output real period);
    real first, last;
    code = value;
    celsius = temperature;
    vddh = supply;
    repeat (SETTLE_PERIODS) rising_edge();
    first = $realtime;
    repeat (PERIODS) rising_edge();
    last = $realtime;
    period = (last - first) / PERIODS;
  endtask
