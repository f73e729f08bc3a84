// Demux outputs at one capture, from the 16 data bits and 16 edge samples that start with the
// half it belongs to. The clk_db and clk_e words already hold samples of the next half, as the
// transistor demuxes deliver them.
task automatic drive_capture(input logic [15:0] bits, input logic [15:0] edges);
    for (int q = 0; q < 4; q++) begin
        data0[q] = bits[2*q];
        data1[q] = bits[2*q+3];
        edge0[q] = edges[2*q+4];
        edge1[q] = edges[2*q+1];
    end
endtask
