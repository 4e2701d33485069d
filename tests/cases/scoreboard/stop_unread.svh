// hand-written: a clock stop that the scenario compiler would refuse, to reach the scoreboard's own check
localparam string SCENARIO_NAME = "stop_unread";
localparam int SCENARIO_LINES = 5;
string SCENARIO [SCENARIO_LINES] = '{
    "preset 0 1231",
    "reset 4",
    "stop sideways 20",
    "search 1231",
    "end 4"
};
