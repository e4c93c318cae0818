# ------------------------------------------------------------------------------
# __init__.py : layout generators and checks drawn with klayout.db
# ------------------------------------------------------------------------------
"""Layout generators, their technology tables and layout checks."""
