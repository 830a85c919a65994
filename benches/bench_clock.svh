// ----------------------------------------------------------------------------
// bench_clock.svh  100 MHz clock of the d_cosim benches
// ----------------------------------------------------------------------------

// The clock is made here rather than by a source in the deck, because
// every edge of an analog clock bounds the transient's time step, which made
// the testmode bench about five times slower. Nothing analog loads it. Its
// edges fall where a 0.5 ns ramp from 0 V at time zero would cross half the
// supply.

    logic clk = 1'b0;

    initial begin
        #0.25 clk = 1'b1;
        forever #5 clk = ~clk;
    end
