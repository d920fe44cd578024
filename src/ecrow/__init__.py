"""ecrow: thick-oxide devices and 3.3 V row cells for SKY130."""

__version__ = "0.1.0"
