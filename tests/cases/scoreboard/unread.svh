// hand-written: a command that the scenario compiler would refuse, to reach the scoreboard's own check
localparam string SCENARIO_NAME = "unread";
localparam int SCENARIO_LINES = 4;
string SCENARIO [SCENARIO_LINES] = '{
    "preset 0 1231",
    "reset 4",
    "serch 1231",
    "end 4"
};
