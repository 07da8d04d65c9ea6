# Behavioural divider gave DIV at half supply

## Cause
The XSPICE bridges in the behavioural blocks named their digital nets after the ports they came from (`ref` for REF, `div` for DIV). ngspice ignores case in node names, so each digital net was the analog port itself. In the divider the flip-flop output `div` and the port DIV merged, and DIV sat at 0.35 V, the bridge's level for an unknown state.

## Fix
Every internal digital net in the behavioural blocks now carries a `_d` suffix (bridged inputs) or a `_q` suffix (flip-flop outputs), and no internal net shares a name with a port of its subcircuit.
