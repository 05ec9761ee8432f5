.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

Igulo design notes
==================

1. Failures and fixes
---------------------

Each entry below records a failure met while the blocks were brought up, the
cause found, and the fix taken. Figures name the testbench run that showed them.

1.1 Search logic
~~~~~~~~~~~~~~~~

**vlnggen names the library after the first .v file.** The first build of the
cosimulation library gave no ``.so`` because the sources end in ``.sv`` and a
Verilator flag placed after the script name was read by ngspice as its own.
Fix: the Makefile copies the sources to ``.v`` names in ``build/cosim`` and
passes ``-sv`` after ``--``.
