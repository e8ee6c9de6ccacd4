// A step bound for a window of a transient: ngspice's tran takes one bound for the whole run, and a bench
// that needs fine steps only in its record sets the coarse bound there and places this device, whose
// $bound_step holds the step to `bound` while V(win) is above `level`. It has no branch, so it loads
// nothing into the circuit.
`include "disciplines.vams"

module step_bound(win);
  inout win;
  electrical win;
  parameter real bound = 1e-9 from (0:inf);
  parameter real level = 0.5;
  analog begin
    // outside the window a bound of one second, far above any transient's own
    if (V(win) > level)
      $bound_step(bound);
    else
      $bound_step(1.0);
  end
endmodule
