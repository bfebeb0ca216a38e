# Model: window check on the C2 node

The logic testbench's case `loss_to_disabled` failed on the model with one rule breach. The case stops
the reference just after lock rises. Until the guard closes the detector, the last dn pulse sinks the
pump current into vctrl for most of a reference period, and vctrl (C2 and its own 0.85 pF) fell to
0.34 V for a few nanoseconds while lock was still high. The check for a locked vctrl inside the window
read that node and counted a breach, although the loop's control voltage on C1 moved by only tens of
millivolts.

The check now reads the C1 node (`node1` in `model/trock.sv`), which is the voltage that the window
comparators are meant to judge over a lock window. The logic testbench then gives 57 cases and no
failures (`python3 tb/run.py`, typical parameters), and the model's own check tests still count every
planted breach (`tests/test_model_runner.py`).
