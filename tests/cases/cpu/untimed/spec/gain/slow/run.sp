* deck of a test case
