"""DurableThermVFC measurement, search and inversion code."""
