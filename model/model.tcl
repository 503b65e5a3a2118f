# Channel model runs

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts deck.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts cell_models.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable compiled
    array set compiled {}

    # Harness around the channel
    # The clock starts 123 ns late so that, at the usual clock rates, its
    # edges do not coincide with the model's 1 us steps. iph is set half a
    # step ahead of each step for the same reason.
    variable harness {`timescale 1ns / 1ps

module model_run;

  localparam real NS = 1e-9;
  localparam real STEP = 1e-6;
  localparam real RELEASE = 2e-3;
  localparam real ANSWER = 1e-6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ack = 1'b0;
  real  iph;
  logic req;
  logic spike;
  logic reset;
  real  irect;
  real  membrane;

  real  times[];
  real  currents[];
  int   count;
  int   segment = 1;
  real  clock_hz;
  real  stop;
  int   requests;

  ovaret_channel #(.STEP(STEP)) channel (
    .clk      (clk),
    .rst_n    (rst_n),
    .ack      (ack),
    .iph      (iph),
    .req      (req),
    .spike    (spike),
    .reset    (reset),
    .irect    (irect),
    .membrane (membrane)
  );

  // Interpolate the light at a time no earlier than the last one asked
  function automatic real light(input real t);
    if (t <= times[0])
      return currents[0];
    while (segment < count && t > times[segment])
      segment++;
    if (segment >= count)
      return currents[count - 1];
    return currents[segment - 1]
           + (currents[segment] - currents[segment - 1]) * (t - times[segment - 1])
             / (times[segment] - times[segment - 1]);
  endfunction

  // Read the stimulus
  task automatic read_stimulus();
    string path;
    int    file;
    int    fields;
    real   t;
    real   i;
    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "model_run: no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_run: cannot open %s", path);
    if ($fscanf(file, "%d", count) != 1 || count < 1)
      $fatal(1, "%s: no point count", path);
    times = new[count];
    currents = new[count];
    for (int k = 0; k < count; k++) begin
      fields = $fscanf(file, "%f %f", t, i);
      if (fields != 2)
        $fatal(1, "%s: point %0d is not two numbers", path, k + 1);
      times[k] = t;
      currents[k] = i;
    end
    $fclose(file);
    stop = times[count - 1];
  endtask

  // Drive the light
  initial begin
    read_stimulus();
    if (!$value$plusargs("clock_hz=%f", clock_hz) || !(clock_hz > 0.0))
      $fatal(1, "model_run: no +clock_hz=HZ");
    iph = light(0.0);
    for (int k = 1; k * STEP <= stop; k++) begin
      #((k - 0.5) * STEP / NS - $realtime);
      iph = light(k * STEP);
    end
    #(stop / NS - $realtime);
    $display("finished %.12e %0d", $realtime * NS, requests);
    $finish(0);
  end

  // Run the clock
  initial begin
    wait (clock_hz > 0.0);
    #123;
    forever #(0.5 / clock_hz / NS) clk = ~clk;
  end

  // Release rst_n
  initial #(RELEASE / NS) rst_n = 1'b1;

  // Answer each request
  always begin
    @(posedge req);
    #(ANSWER / NS) ack = 1'b1;
    wait (req == 1'b0);
    #(ANSWER / NS) ack = 1'b0;
  end

  // Report each request
  initial requests = 0;
  always @(posedge req) begin
    requests++;
    $display("request %.12e", $realtime * NS);
  end

endmodule
}
}

# Read a piecewise-linear stimulus
proc model::read_stimulus {path} {
    set text [deck::slurp $path]
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [lindex [split $line #] 0]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path:$number: expected a time and a photocurrent, found '[string trim $line]'"
        }
        set time [deck::number [lindex $fields 0] $path:$number]
        set current [deck::number [lindex $fields 1] $path:$number]
        if {$time < 0} {
            error "$path:$number: time $time is negative"
        }
        if {$current <= 0} {
            error "$path:$number: photocurrent $current is not positive"
        }
        if {[llength $points] > 0 && $time <= [lindex $points end-1]} {
            error "$path:$number: time $time does not follow [lindex $points end-1]"
        }
        lappend points $time $current
    }
    if {[llength $points] < 4} {
        error "$path: needs two points at least"
    }
    return $points
}

# Compile the model once for each run folder
proc model::compile {rundir} {
    variable root
    variable harness
    variable compiled

    set image [file join $rundir model_run.vvp]
    if {[info exists compiled($rundir)] && [file exists $image]} {
        return $image
    }
    file mkdir $rundir
    file delete $image
    set channel [open [file join $rundir model_run.sv] w]
    puts -nonewline $channel $harness
    close $channel

    set sources [list [file join $rundir model_run.sv] \
        [file join $root model ovaret_channel.sv] [file join $root rtl aer_handshake.sv]]
    if {[catch {exec iverilog -g2012 {*}[::cellmodels::icarus_arguments] -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed on the model: $output"
    }
    if {![file exists $image]} {
        error "iverilog left no $image"
    }
    set compiled($rundir) 1
    return $image
}

# Run the model on a stimulus and return the request times in s
proc model::simulate {params stimulus rundir {clock_hz 100e3}} {
    set rundir [file normalize $rundir]
    set clock_hz [deck::number $clock_hz "clock_hz"]
    if {$clock_hz <= 0} {
        error "clock_hz must be positive"
    }
    set points [read_stimulus $stimulus]
    set image [compile $rundir]

    # Write the points for the harness
    set table [file join $rundir stimulus.txt]
    set channel [open $table w]
    puts $channel [expr {[llength $points] / 2}]
    foreach {time current} $points {
        puts $channel [format "%.17g %.17g" $time $current]
    }
    close $channel

    set log [file join $rundir model_run.log]
    file delete $log
    set status [catch {exec vvp -n $image +params=[file normalize $params] \
        +stimulus=$table +clock_hz=$clock_hz >$log 2>@1} message]
    if {![file exists $log]} {
        error "vvp wrote no log: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status != 0} {
        error "the model run failed: [string trim $output] $message"
    }
    return [parse_log $output [lindex $points end-1]]
}

# Read the request times from a harness log
proc model::parse_log {output stop} {
    set requests {}
    set finished {}
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^request (\S+)$} $line -> time]} {
            lappend requests [deck::number $time "request line"]
        } elseif {[regexp {^finished (\S+) (\d+)$} $line -> time total]} {
            if {$finished ne ""} {
                error "the model run finished twice"
            }
            set finished [list [deck::number $time "finished line"] $total]
        } else {
            error "the model run printed an unexpected line: '$line'"
        }
    }
    if {$finished eq ""} {
        error "the model run did not finish"
    }
    lassign $finished time total
    if {$total != [llength $requests]} {
        error "the model run counted $total requests but printed [llength $requests]"
    }
    if {abs($time - $stop) > 1e-9} {
        error "the model run stopped at $time s, not at $stop s"
    }
    return $requests
}
