# spi_csn as the frame reset never reset the port in simulation

The first port on spi_sclk cleared its bit counter, shift register and reply with an asynchronous reset of `enable && !spi_csn`. In the reset test (`tests/cases/tb_control_reset.sv`) spi_miso was unknown from the first frame on: 495 unknown output bits on the RTL and 1500 on the Yosys netlist, against none before.

The testbenches declare spi_csn high from time zero, so the reset was asserted before the flops started to wait for its edge, and the later `#1 enable = 0` left it asserted without a new edge. The counter then started every frame unknown. The closed-loop testbench declares its pins the same way and cannot be changed with the port.

The port now resets on enable alone, which every testbench drives after time zero. The rise of csn clocks one flop that sets `ended` apart from the sclk side's `started`, and the first sclk edge of the next frame sees the difference and restarts the count. This form also ignores sclk edges while csn is high. Both reset tests then counted no unknown output. The flop takes the inverse of `started` rather than toggling, because a csn pulse with no sclk edge between two frames would flip a toggle back.
