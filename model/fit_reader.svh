// Fit file of the model bench: one "key value..." line each, written from its JSON fit.
// Every model reads the keys it needs; a key that is missing stops the run.

function automatic int fit_open();
    string path;
    int    handle;
    if (!$value$plusargs("fit=%s", path)) begin
        $display("model error: no +fit=FILE given");
        $fatal(1);
    end
    handle = $fopen(path, "r");
    if (handle == 0) begin
        $display("model error: cannot open the fit file %0s", path);
        $fatal(1);
    end
    return handle;
endfunction

function automatic real fit_value(input string key);
    int    handle, found;
    string line, name;
    real   value;
    handle = fit_open();
    found  = 0;
    while (!$feof(handle) && !found) begin
        line = "";
        if ($fgets(line, handle) && $sscanf(line, "%s %f", name, value) == 2 && name == key)
            found = 1;
    end
    $fclose(handle);
    if (!found) begin
        $display("model error: the fit file has no %0s", key);
        $fatal(1);
    end
    return value;
endfunction
