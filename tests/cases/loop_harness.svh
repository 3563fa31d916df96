// Shared stimulus and checks for the pll_loop testbenches.

localparam int RefPeriod = 6666;  // 150 MHz

logic        ref_clk = 1'b0;
logic        rst_n;
logic        up = 1'b0;
logic        hold = 1'b0;
logic [1:0]  gear = 2'd0;
logic [7:0]  fine_preset = 8'd128;
logic [7:0]  frac_preset = 8'd0;
logic [5:0]  coarse_preset = 6'd32;
logic [3:0]  tail_preset = 4'd4;

logic        clk_logic;
logic [7:0]  fine;
logic [14:0] therm;
logic [1:0]  bin;
logic [3:0]  tail;
logic        sel_low;
logic        sel_acq;

int errors = 0;

always #(RefPeriod / 2) ref_clk = ~ref_clk;

pll_loop dut (.*);

task automatic fail(input string message);
    errors++;
    $display("FAIL at %0t ps: %s", $time, message);
endtask

task automatic check_known(input string where);
    if ($isunknown({clk_logic, fine, therm, bin, tail, sel_low, sel_acq}))
        fail({"unknown output ", where});
endtask

// One clk_logic cycle of decisions. The two values land in the same pair
// register, because they are sampled on the two reference rising edges that
// follow a clk_logic rising edge.
task automatic send_pair(input logic first, input logic second);
    @(posedge clk_logic);
    #100 up = first;
    @(posedge ref_clk);
    #500 up = second;
endtask

task automatic send_ups(input int count);
    repeat (count / 2) send_pair(1'b1, 1'b1);
endtask

task automatic send_downs(input int count);
    repeat (count / 2) send_pair(1'b0, 1'b0);
endtask

// Reset, release, and wait until the presets are loaded. Neutral pairs are
// sent from the first clk_logic edge, because the pair register leaves reset
// one cycle before the accumulator takes its preset.
task automatic restart();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #(RefPeriod / 4) rst_n = 1'b1;
    repeat (6) send_pair(1'b1, 1'b0);
endtask

// Neutral pairs keep the accumulator still while the pipeline drains.
task automatic settle();
    repeat (8) send_pair(1'b1, 1'b0);
endtask

task automatic average_fine(input int cycles, output real average);
    longint total = 0;
    repeat (cycles) begin
        send_pair(1'b1, 1'b0);
        total += fine;
    end
    average = real'(total) / cycles;
endtask

task automatic finish_test();
    if (errors == 0) $display("PASS");
    else             $display("FAIL: %0d errors", errors);
    $finish;
endtask

initial begin
    #(100 * RefPeriod * 4000);
    $display("FAIL: time-out");
    $finish;
end
