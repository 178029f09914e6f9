Known issues
============

This page lists what breaks the kit's rules or the project's own limits
without signoff reporting it, by the name of the signoff item that would
carry it (such as ``tiles:drc:cap_unit_p/M5.e``), and faults in the kit's
files, which the project can't change. These items are not rows of
signoff/pending, because signoff fails a pending row under which nothing
fails.

Open items
----------

None.

Kit files
---------

.. list-table::
   :header-rows: 1

   * - File
     - Finding
     - Stand-in
   * - The kit's KLayout DRC deck, tables metal1 and metaln
     - Rules M1.e, M1.f, Mn.e and Mn.f report nothing between two wide
       lines or across a notch of one wide line, in flat and in deep mode
     - ``eritile check-wide-spacing`` on every built tile, in ``make test``
       (Layout checks page, Wide-line spacing)
