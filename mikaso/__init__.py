"""Mikaso product code: the production trim and the ngspice session it can drive."""
