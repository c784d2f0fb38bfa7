# --------------------------------------------------------------------------------------------
# __init__.py - MINDAL product Python
# --------------------------------------------------------------------------------------------
"""gm/ID tables, the SNDR measurement, the model's parameters and the command benches."""
