# Driver: the harness could not open its plan

The first run of the driver harness (`build/driver/Vmodel_bench`, scratch run at tt) stopped at once with "cannot open the plan", though `plan.txt` was in its folder.

## Cause

`VerilatedContext::commandArgsPlusMatch` hands back a pointer into one static buffer. The harness asked for `+plan=` and then `+records=` before it opened either file, so the plan's path had already been overwritten with the records' path.

## Fix

Each plusarg is copied into a `std::string` as soon as it is read. Closed.
