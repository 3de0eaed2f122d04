# Encoder bench: Icarus misreads $isunknown of a concatenation

The far-end part of the encoder bench (encoder_far) first stopped at the transmitter model's first lane clock edge with "unknown enables", although the words it printed in the same message were known (main 0000000000, tap1 and tap2 0000011111). Adding a `$display` anywhere before the check made the failure go away, and opening a file in the testbench brought it back.

The cause is in Icarus Verilog 13.0. Once any file has been opened with `$fopen`, `$isunknown` of a concatenation can return 1 for bits that are all known. `$isunknown` of a plain variable was right in every case we tried. The smallest case we found:

```
logic [9:0] a = 10'h000, b = 10'h01f, c = 10'h01f;
initial begin
    #1 $display("%b", $isunknown({a, b, c}));   // 0
    f = $fopen("x.txt", "w");
    #1 $display("%b", $isunknown({a, b, c}));   // 1
end
```

The encoder bench and its reference now find unknown bits by reduction, `(^value) === 1'bx`, which is plain four-state logic and gives the same figures as before on the clean RTL (346780 checks, no failure, no unknown output). The PRBS-7 levels for tests/test_encoder_sim.py and the far-end part's list of sent symbols go to standard output, so the testbench opens no file.

The transmitter model checks its enables by reduction as well, so it no longer stops on known words.
