* checked operating point of the regulator instance xdut, for the decks that
* need one (ac runs and the startup target), run before the deck's own
* control block. res_xhigh_po and the latches can put the operating point in
* a false state, so it is checked and retried with a larger gmin, and op_ok
* stays 0 when no working state is found. The direct iteration is skipped, because
* from it the resistor model's power function can overflow, which voids the
* run even when gmin stepping then converges.
.control
option noopiter
set op_tries = 0
set op_ok = 0
repeat 3
  let tries = $op_tries + 1
  set op_tries = "$&tries"
  if $op_tries = 2
    option gmin=1e-10
  end
  if $op_tries = 3
    option gmin=1e-9
  end
  op
  let vref_check = v(xdut.xcore.vref)
  let vout_check = v(vout)
  let hold_check = v(xdut.xcore.hold)
  let clamp_check = v(xdut.xcore.xpon.clamp_on)
  if (vref_check > 1.1) & (vref_check < 1.35) & (vout_check > 1.5) & (vout_check < 2.1) & (hold_check < 0.4) & (clamp_check < 0.4)
    set op_ok = 1
    break
  end
end
echo "op_tries = $op_tries"
.endc
