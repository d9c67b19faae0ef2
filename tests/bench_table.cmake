add_test(NAME bench_table COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_bench_table.py)
