// Unknown value test

// Reduce with XOR, because $isunknown passed as an argument gives wrong results in Icarus 13
function automatic bit known(input logic [15:0] value);
    return (^value) !== 1'bx;
endfunction
