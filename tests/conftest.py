# tests/logic is a cocotb bench that tests/logic/run.py starts in Icarus. Collecting it here would import its
# cycle model as the top-level module model and hide the model package from every later test.
collect_ignore = ["logic"]
